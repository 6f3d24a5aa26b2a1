.subckt tdt_ota vdd vss en ibias inp inn outp outn vcm cmfb_out cmfb_in

* POWER-DOWN
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter, minimum size
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffref ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamps only, no current to carry
xoffbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcmo cmfb_out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcmi cmfb_in en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffbs vbsink enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffoutp outp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffoutn outn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xofftail vbtail en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BIAS
* Unit devices are pfet 4/2 and nfet 4/2 at 1 uA (nfet 8/4 in the fixed sinks), so every mirror ratio is a finger
* count. Mirror devices have two fingers or more: in this kit a single-finger device carries about 10 % more (nfet)
* or less (pfet) per finger than a multi-finger one at the same bias.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 2 uA reference diode, two units
xbtn vbtail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 2 uA into the tail diode
xbtp vbtail_s vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ tail reference, two units
xbtc vbtail vbp vbtail_s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ density of the output cascodes
xbpn vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 1 uA for vbp
xbpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ weak diode leaves 0.3 V on the top sources
xbnp vbn vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ 1 uA for vbn
xbnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ weak diode puts the folding nodes near 0.15 V

* INPUT PAIR
* The pair uses L = 0.25 um because longer pfet_01v8 devices need 0.1 to 0.2 V more Vsg, which the tail can't spare at ss_cold.
xtail tail vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=23.2 as=23.2 pd=91.6 ps=91.6 $ 20 uA, Vsd down to 0.15 V at ss_cold
xinp dinl inp tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=169.28 ps=169.28 $ near weak inversion for gm per uA, own well on tail
xinn dinr inn tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.25 nf=16 ad=46.4 as=46.4 pd=169.28 ps=169.28

* INPUT CASCODES
* Gates sit at vss. The short pair's own output resistance would otherwise cap the gain near 65 dB.
xcinp foldl vss dinl dinl sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ small, keeps the folding nodes light
xcinn foldr vss dinr dinr sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* FOLDING SINKS
* Each side sinks the whole tail, so an output slews alike in both directions. The sinks are fixed, and the
* common-mode feedback tops up each folding node with a small current of its own.
xbsp vbsink_p vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ about 1 uA
xbspc vbsink vbp vbsink_p vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ cascode on vbp, as the top sources
xbscas vbsink vbn vbsink_s vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the output cascodes
xbsd vbsink_s vbsink vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ one sink unit, 1/20 of each sink
xsinkl foldl vbsink vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=20 ad=46.4 as=46.4 pd=171.6 ps=171.6 $ 20 units, long for the folding nodes' resistance
xsinkr foldr vbsink vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=20 ad=46.4 as=46.4 pd=171.6 ps=171.6

* CONTROLLED CURRENT
* About 2 uA into each folding node. These sit on the folding nodes, not on the top nodes, because the top sources
* keep only 0.2 V at ss_cold. They are small, so their gate and drain add little capacitance and conductance, and lvt
* so that cmfb_in stays high enough for the error amplifier's cascode.
xcfoldl foldl cmfb_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 nf=1 ad=0.1885 as=0.1885 pd=1.23 ps=1.23
xcfoldr foldr cmfb_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.5 nf=1 ad=0.1885 as=0.1885 pd=1.23 ps=1.23

* NMOS CASCODES
xcasnl outn vbn foldl vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8 $ long for the 70 dB at ss_cold
xcasnr outp vbn foldr vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8

* PMOS CASCODED SOURCES
xtopl topl vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64 $ 8 units
xtopr topr vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
xcaspl outn vbp topl vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9
xcaspr outp vbp topr vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9

* COMMON-MODE SENSE
* Each output drives an lvt follower, and two resistors average the followers. A follower stays linear over the whole
* swing of about 0.2 V a side, where a differential pair in weak inversion switches over. A third follower shifts vcm
* by the same Vsg. The caps carry the average past the resistors' pole. Only the three sources' match matters, so
* they are long.
xfsp fp vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=13.74 ps=13.74 $ 1.5 uA, for the followers' pole
xfsn fn vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=13.74 ps=13.74
xfsr fr vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 nf=3 ad=3.48 as=3.48 pd=13.74 ps=13.74
xfolp vss outp fp fp sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64 $ own well on its source, large for matching
xfoln vss outn fn fn sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
xfolr vss vcm fr fr sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=36.64 ps=36.64
xravp fp cmavg vss sky130_fd_pr__res_high_po w=0.35 l=1100 $ 1.1 MOhm, so a 0.35 V state moves each follower's current by 10 %
xravn fn cmavg vss sky130_fd_pr__res_high_po w=0.35 l=1100
xcbyp fp cmavg sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, a zero near 0.36 MHz with the resistor
xcbyn fn cmavg sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* COMMON-MODE ERROR AMPLIFIER
* cmfb_out is a high-impedance node, so the loop's gain at DC is over 70 dB and a current mismatch anywhere in the
* OTA no longer shows as a common-mode error. What remains is the followers' and the pair's offset and the match of
* xefs against half of xetail. Those two come from a chain of their own with L = 8, matched device by device.
xetr vbtr_s vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32 $ as xefs
xetrc vbtd vbp vbtr_s vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ as xefc, so xetr and xefs see one Vds
xetd vbtd vbtd vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ L = 8 for the tail match
xetail cmt vbtd vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=4 ad=9.28 as=9.28 pd=34.32 ps=34.32 $ two of xetd, 1.7 uA at tt
xeavg cmda cmavg cmt vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32 $ L = 1 for the phi2e margin, 57 to 62 deg at L = 2 with 1 uA followers
xeref cmdb fr cmt vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32
* Both drains are cascoded from fr, so the pair sees equal Vds. With one drain on vdd and the other on cmfb_out,
* drain-induced barrier lowering put the common mode 9 mV off at tt.
xecasa vdd fr cmda vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xecasb cmfb_out fr cmdb vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16
xefs cmf_s vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=18.32 $ half of xetail
xefc cmfb_out vbp cmf_s vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ cascode, for the gain at cmfb_out

* Lead compensation. Above the zero (0.2 MHz) the node looks like the resistor, so the loop crosses over on the
* outputs' load alone, near 1 MHz in phi1e and 3 MHz in phi2e.
xcmz cmfb_out cmz vss sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kOhm
xcmc cmz vdd sky130_fd_pr__cap_mim_m3_1 w=39 l=39 $ 3 pF, to vdd like the controlled sources' gates

* WIRE LOADS
cwtail tail vss 5f $ wire estimate
cwfoldl foldl vss 5f $ wire estimate
cwfoldr foldr vss 5f $ wire estimate
cwcmfb cmfb_out vss 5f $ wire estimate

.ends tdt_ota
