.subckt tdt_integrator vdd vss en iota vg ota_out vint vcm vth phi1e phi1eb phi2e phi2eb rst_int

* OTA
* The output is a pin of its own, so that ota_loop can break the loop there. tdt_analog joins ota_out to vint.
xota vdd vss en iota vcm vg ota_out tdt_ota

* The caps' top plates join the OTA input directly: vg is the summing node. Each feedback switch opens on its
* early phase, before the front end's bottom-plate switches, so vg's charge is fixed at those instants and the
* bottom-plate switches' injection moves no charge onto Cint. No switch sits on vg, which takes away the
* supply-dependent charge that a pair of summing switches leaves behind (their two halves split unequally).

* UNITY FEEDBACK IN PHI1E: vg settles to vcm plus the OTA offset, which the caps store
xfb1n vint phi1e vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts from the vg side, near vcm
xfb1p vint phi1eb vg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak at vcm with its body 1 V above its source; adds conduction where the nfet's threshold is high

* INTEGRATING FEEDBACK IN PHI2E
xfb2n nci phi2e vint vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ both ends at vint, up to vcm + 0.3 V
xfb2p nci phi2eb vint vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the upper swing where the nfet fades
xcint vg nci sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ Cint 1.0 pF

* SUMMING NODE LOAD
* 0.66 pF to vss with the 2.75 pF of the front end sets the phi2e feedback factor near 0.23, well away from the
* unity-gain phi1e loop, which is the OTA's least stable configuration. It ends both phases at the same voltage,
* so it moves no charge onto Cint.
xcsum vg vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* CHARGE INJECTION DUMMIES
* Half-size dummies sit on the side of each switch that is left floating when it opens: vg for the phi1e switch
* and nci for the phi2e switch.
xdfb1n vg phi1eb vg vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdfb1p vg phi1e vg vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdfb2n nci phi2eb nci vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdfb2p nci phi2e nci vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RESET
xrstinv rst_int vss vss vdd vdd rstb sky130_fd_sc_hd__inv_1
xrstn nci rst_int vg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one whole phase to discharge Cint
xrstp nci rstb vg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCM DIVIDER
* vcm = vdd/3 from six equal segments, about 0.96 MOhm and 1.9 uA at tt.
xeninv en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xvcmen vtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, so it leaks nothing at ff_hot; drops about 60 mV at 3.8 uA (tt, 1.98 V), alike for vcm and vth
xrtop1 vtop vr1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 160 kOhm a segment
xrtop2 vr1 vr2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrtop3 vr2 vr3 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrtop4 vr3 vcm vss sky130_fd_pr__res_high_po w=0.35 l=160
xrbot1 vcm vr5 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrbot2 vr5 vss vss sky130_fd_pr__res_high_po w=0.35 l=160
xcdec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 4.1 pF in all, 0.85 us with the divider
xcdec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* COMPARATOR THRESHOLD
* A divider of its own for the comparator. The StrongARM kicks its reference input at every strobe; on vcm that
* kick decays over about a microsecond, so the OTA's virtual ground differs between the ends of phi1e and phi2e and
* a supply-dependent charge lands on Cint. The comparator's threshold may move by a few mV; the loop absorbs that.
xrth1 vtop vt1 vss sky130_fd_pr__res_high_po w=0.35 l=160 $ same segments as vcm's, vth = vdd/3
xrth2 vt1 vt2 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrth3 vt2 vt3 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrth4 vt3 vth vss sky130_fd_pr__res_high_po w=0.35 l=160
xrth5 vth vt5 vss sky130_fd_pr__res_high_po w=0.35 l=160
xrth6 vt5 vss vss sky130_fd_pr__res_high_po w=0.35 l=160
xcth vth vss sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 $ 0.5 pF: a kick of 8 fC moves vth by 16 mV, with a 0.11 us time constant on the 213 kOhm divider

* WIRE LOADS
cwvg vg vss 10f $ wire estimate
cwnci nci vss 10f $ wire estimate
cwvint vint vss 20f $ wire estimate, to the comparator
cwvcm vcm vss 10f $ wire estimate
cwvth vth vss 20f $ wire estimate, to the comparator

.ends tdt_integrator
