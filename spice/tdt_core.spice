* START-UP
.subckt tdt_startup vdd_start vss en sense kick

* sense inverter
xms1 gate sense vdd_start vdd_start sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, 1 um long for low leakage at ff_hot
xms2 gate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick stack
xmk1 kick gate stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 13 uA, so the op-amp hold leads
xmk2 stack en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in power-down

.ends tdt_startup


* OP-AMP
.subckt tdt_core_amp vdd vss en inp inn out ptail pload sense

* tail and lvt pair
xmt tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72 $ half a mirror unit, 1.2 uA at tt, one pair of the mirror row
xm1 diode inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=49 ps=49 $ W/L 40 keeps the pair in weak inversion
xm2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=49 ps=49
* row-end dummies of the pair, off and tied to tail
xmd1 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=0.9 as=0.9 pd=5.36 ps=5.36 $ one finger of the pair, w=40 over nf=8
xmd2 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=0.9 as=0.9 pd=5.36 ps=5.36

* first-stage load
xm3 diode diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L 2 keeps Vgs low, so the pair keeps Vsd at ff_hot
xm4 stage1 diode vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* second stage
xm6 out stage1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.32 $ eight xm4 fingers, 4.8 uA at tt
* Four copies of the pcas diode. The output must outrun the Miller slew rate, or stage1 hits vss after a kick.
xm7a out pload vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7b out pload vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7c out pload vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7d out pload vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* compensation
xrz stage1 comp vss sky130_fd_pr__res_high_po w=0.69 l=40 $ 19 kOhm, above 1/gm of xm6, so the zero sits in the left half-plane
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF, unity gain near 1 MHz

* power-down
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1 um long for low leakage
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff stage1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* start assist
* Holds stage1 high until the core conducts, so the loop settles from the high-current side and the Miller cap never drags pgate into cut-off.
xmh1 hold enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong enough to beat the kick through xcc
xmh2 stage1 sense hold vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tdt_core_amp


* CORE
.subckt tdt_core vdd vdd_start vss en amp_out pgate kick iro1 iro8 iota

* enable complement
xmi1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, 1 um long for low leakage
xmi2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIRROR
* Each unit is drawn as two stacks, a w=3 nf=2 mirror pair under a w=6 nf=2 cascode, placed in common
* centroid along one row. The stacks of a unit are not joined at their mid nodes.
* branch A to Q1, one unit, 24 um2 of gate
xpa1 da1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xpa2 da2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xca1 va pcas da1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72 $ W/L 12 a unit for a low Vsg, so pcas stays clear of vss at ss_cold
xca2 va pcas da2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72

* branch B to R and Q2
xpb1 db1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xpb2 db2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xcb1 vb pcas db1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xcb2 vb pcas db2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72

* outputs: iro1 and iro8 two units each for 4 uA at tt (four stacks), iota one unit for 2 uA (two stacks)
xp11 d11 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xp12 d12 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xp13 d13 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xp14 d14 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xc11 iro1 pcas d11 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xc12 iro1 pcas d12 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xc13 iro1 pcas d13 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xc14 iro1 pcas d14 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xp81 d81 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xp82 d82 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xp83 d83 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xp84 d84 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xc81 iro8 pcas d81 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xc82 iro8 pcas d82 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xc83 iro8 pcas d83 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xc84 iro8 pcas d84 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xpo1 do1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xpo2 do2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72
xco1 iota pcas do1 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72
xco2 iota pcas do2 vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72

* row-end dummies, off and tied to vdd, so the outer units see the same neighbours as the inner ones
xdm1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.27 as=0.27 pd=1.86 ps=1.86 $ one finger of a mirror pair, w=3 over nf=2
xdm2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.27 as=0.27 pd=1.86 ps=1.86
xdc1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72 $ a whole cascode of a unit's stack
xdc2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 nf=2 ad=2.16 as=1.08 pd=7.44 ps=6.72

* cascode bias
xpn nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=4 nf=2 ad=0.54 as=0.54 pd=3.72 ps=3.72 $ half unit without cascode, 1.2 uA, one pair of the mirror row
xnb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 1, Vdsat under 0.1 V at ss_cold
xnc pcas nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xnb's 1.2 uA into the pcas diode
xpc pcas pcas supply vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low W/L for Vsd of the units
xpcs supply enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down switch, a few mV of drop

* bipolar pair and R, four units of 6.8 kOhm for 2 uA at 27 C
xq1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 vb r12 vss sky130_fd_pr__res_high_po w=1.41 l=28.4
xr2 r12 r23 vss sky130_fd_pr__res_high_po w=1.41 l=28.4
xr3 r23 r34 vss sky130_fd_pr__res_high_po w=1.41 l=28.4
xr4 r34 ve2 vss sky130_fd_pr__res_high_po w=1.41 l=28.4
* dummy segments at both sides of the four, tied to vss
xrd1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=28.4 $ the size of an R segment
xrd2 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=28.4
xq2a vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* op-amp
* The Q2 side feeds inp. A rise in pgate lowers v(vb) more than v(va), which makes the loop negative.
xamp vdd vss en vb va amp_out pgate pcas sense tdt_core_amp

* start-up
xps sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1/30 unit, slow on purpose
xcs sense vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, the kick lasts 0.1 to 0.3 us
xns sense enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears sense in power-down
xstart vdd_start vss en sense kick tdt_startup

* power-down
xpu1 pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every mirror off
* pcas rests at vss, so the cascodes are already on when en rises
xnd2 pcas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnd1 nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends tdt_core
