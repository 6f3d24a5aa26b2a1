.subckt tdt_ota vdd vss en ibias inp inn outp outn vcm cmfb_out cmfb_in

* POWER-DOWN
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static inverter, minimum size
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffref ibias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clamps only, no current to carry
xoffbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcmo cmfb_out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffcmi cmfb_in enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* Each side sinks the whole tail, so an output slews alike in both directions. Three quarters is fixed and the
* rest follows the common-mode feedback. The common-mode error is the mismatch of these currents over the
* feedback's transconductance (about 30 uS), so every reference sees the Vds of the devices it sets: the NMOS
* references through a cascode like the output cascodes, the PMOS ones through a cascode on vbp. With plain diodes
* the output common mode sat 30 mV off vcm.
xbsp vbsink_p vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 2 uA
xbspc vbsink vbp vbsink_p vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xbscas vbsink vbn vbsink_s vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ density of the output cascodes
xbsd vbsink_s vbsink vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=17.16 ps=17.16 $ two units
xsinkl foldl vbsink vss vss sky130_fd_pr__nfet_01v8 w=120 l=4 nf=15 ad=34.8 as=34.8 pd=128.7 ps=128.7 $ 15 units, long for the folding nodes' resistance
xsinkr foldr vbsink vss vss sky130_fd_pr__nfet_01v8 w=120 l=4 nf=15 ad=34.8 as=34.8 pd=128.7 ps=128.7
xcsinkl foldl cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9 $ 2.5 times xcmdr, short for its pole
xcsinkr foldr cmfb_in vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9

* NMOS CASCODES
xcasnl outn vbn foldl vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8 $ long for the 70 dB at ss_cold
xcasnr outp vbn foldr vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8

* PMOS CASCODED SOURCES
xtopl topl vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8 $ 10 units, half the tail
xtopr topr vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8
xcaspl outn vbp topl vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9
xcaspr outp vbp topr vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=5 ad=5.8 as=5.8 pd=22.9 ps=22.9

* COMMON-MODE FEEDBACK
* Two pairs compare each output with vcm. The vcm halves share one diode, whose current sets the controlled sinks,
* so a common mode above vcm raises the sink current, and the pairs' odd transfer cancels for a differential swing.
* The pairs are lvt on wells of their own: pfet_01v8 with its gate at vcm left the tails no Vsd at ss_cold.
xcmtp cmtp_s vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 2 uA a pair
xcmtn cmtn_s vbtail vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xcmcp cmtp vbp cmtp_s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xcmcn cmtn vbp cmtn_s vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xcmsp cmsense outp cmtp cmtp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=18.32 ps=18.32
xcmrp cmfb_out vcm cmtp cmtp sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=18.32 ps=18.32
xcmsn cmsense outn cmtn cmtn sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=18.32 ps=18.32
xcmrn cmfb_out vcm cmtn cmtn sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=18.32 ps=18.32
xcmds cmsense cmsense vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
xcmcas cmfb_out vbn cmfb_s vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ density of the output cascodes
xcmdr cmfb_s cmfb_out vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 $ 2 uA, short for the pole of the feedback path

* WIRE LOADS
cwtail tail vss 5f $ wire estimate
cwfoldl foldl vss 5f $ wire estimate
cwfoldr foldr vss 5f $ wire estimate
cwcmfb cmfb_out vss 5f $ wire estimate

.ends tdt_ota
