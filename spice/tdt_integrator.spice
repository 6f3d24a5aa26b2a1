.subckt tdt_integrator vdd vss en iota vgp vgn ota_outp ota_outn vintp vintn vcm cmfb_out cmfb_in phi1e phi1eb phi2e phi2eb rst_int

* OTA
* Outputs and the common-mode control are pins of their own, so that ota_loop can break either loop there.
* Every other user joins ota_outp to vintp, ota_outn to vintn and cmfb_out to cmfb_in.
xota vdd vss en iota vgn vgp ota_outp ota_outn vcm cmfb_out cmfb_in tdt_ota

* The caps' top plates join the OTA inputs directly: vgp and vgn are the summing nodes. Each feedback switch opens
* on its early phase, before the front end's bottom-plate switches, so the summing nodes' charge is fixed at those
* instants and the bottom-plate switches' injection moves no charge onto Cint. No switch sits on a summing node,
* which takes away the supply-dependent charge that a pair of summing switches leaves behind (their two halves
* split unequally).

* P SIDE
* unity feedback in phi1e
xfb1np vintp phi1e vgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts from the vg side, near vcm
xfb1pp vintp phi1eb vgp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak at vcm, helps where the nfet's threshold is high

* integrating feedback in phi2e
xfb2np ncip phi2e vintp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb2pp ncip phi2eb vintp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the upper swing where the nfet fades
xcintp vgp ncip sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2 $ Cint 1.5 pF, a Cv step at -40 C is 0.14 V a side

* Summing-node load. A Cv plate that switches kicks the summing node at once, while alpha*Cv still sits behind the
* emitter resistance, and the output follows the node through Cint. With 1 pF here each output stays above
* 0.33 V at ss_cold and -40 C in the supply bench. The node ends both phases at the same voltage, so the cap moves
* no charge onto Cint.
xcsump vgp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* half-size dummies on the side that each switch leaves floating
xdfb1np vgp phi1eb vgp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdfb1pp vgp phi1e vgp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdfb2np ncip phi2eb ncip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb2pp ncip phi2e ncip vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xrstnp ncip rst_int vgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one whole phase to discharge Cint
xrstpp ncip rstb vgp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* N SIDE
xfb1nn vintn phi1e vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb1pn vintn phi1eb vgn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb2nn ncin phi2e vintn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb2pn ncin phi2eb vintn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcintn vgn ncin sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcsumn vgn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdfb1nn vgn phi1eb vgn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdfb1pn vgn phi1e vgn vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdfb2nn ncin phi2eb ncin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb2pn ncin phi2e ncin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrstnn ncin rst_int vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrstpn ncin rstb vgn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xrstinv rst_int vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1

* VCM DIVIDER
* vcm = vdd/3 from six equal segments, about 0.96 MOhm and 1.9 uA at tt.
xeninv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xvcmen vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so it leaks nothing at ff_hot
xrtop1 vtop vr1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 160 kOhm a segment
xrtop2 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrtop3 vr2 vr3 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrtop4 vr3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=160
xrbot1 vcm vr5 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrbot2 vr5 vss vss sky130_fd_pr__res_high_po w=0.35 l=160
xcdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 4.1 pF in all, 0.85 us with the divider
xcdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* WIRE LOADS
cwvgp vgp vss 10f $ wire estimate
cwvgn vgn vss 10f
cwncip ncip vss 10f
cwncin ncin vss 10f
cwvintp vintp vss 20f $ wire estimate, to the comparator
cwvintn vintn vss 20f
cwvcm vcm vss 10f

.ends tdt_integrator
