* tdt_ota loops in the phi1e and phi2e configurations of tdt_integrator, and its common mode after wake-up
* The differential loop is broken at ota_outp and ota_outn by Tian's probe, driven in antiphase on both sides, and
* the common-mode loop between cmfb_out and cmfb_in. Between the phases every feedback switch is open and the OTA
* is out of any loop, so phi1e and phi2e are all its closed-loop configurations.

.include ../spice/tdt_integrator.spice

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* PHI1E: UNITY FEEDBACK, CAPS SAMPLING
* phi1 is closed, so the select latch is transparent and bs = 0 holds each cap on its phase-1 level.
xcore1 vdd vdd 0 en pg1 pg1 pg1 e1_1 e8_1 ib1c tdt_core
vib1 ib1c ib1 0 $ ammeter, so the bench can tell a core that did not start
cwe1_1 e1_1 0 15f $ wire estimate, core to front end
cwe8_1 e8_1 0 15f
cwib1 ib1 0 15f
xfe1 vdd 0 e1_1 e8_1 low low low low vdd low vdd low low vdd vgp1 vgn1 tdt_frontend
xint1 vdd 0 en ib1 vgp1 vgn1 outp1 outn1 vintp1 vintn1 vcm1 cmo1 cmi1 vdd low low vdd low tdt_integrator
xcmp1 vdd 0 en low vintp1 vintn1 vdd bs1 tdt_comparator $ rst high, or the SR latch sits metastable
cwvgp1 vgp1 0 10f $ wire estimate
cwvgn1 vgn1 0 10f
vprbp1 outp1 vintp1 dc 0 ac 0
vprbn1 outn1 vintn1 dc 0 ac 0 180
iinjp1 0 outp1 dc 0 ac 0
iinjn1 0 outn1 dc 0 ac 0 180
vprbc1 cmo1 cmi1 dc 0 ac 0
iinjc1 0 cmo1 dc 0 ac 0

* PHI2E: CINT FEEDBACK, ONE ALPHA PACKET
* The front end's phi1 pin clocks only the select latch, and the plate switches take phase 1 from phi1b. Both
* are held high, so the latch is transparent and bs = 0 puts alpha*Cv on its phase-2 level in both halves without
* a stored state that the operating point could pick. The inductors give the summing nodes a DC path only,
* because nothing else sets them in this configuration. At 1 TH they resonate with the caps below 0.2 Hz, under
* the sweep; 1 GH put that resonance at a few Hz, where it made a false unity crossing.
xcore2 vdd vdd 0 en pg2 pg2 pg2 e1_2 e8_2 ib2c tdt_core
vib2 ib2c ib2 0
cwe1_2 e1_2 0 15f
cwe8_2 e8_2 0 15f
cwib2 ib2 0 15f
xfe2 vdd 0 e1_2 e8_2 low low low low vdd low vdd vdd vdd low vgp2 vgn2 tdt_frontend
xint2 vdd 0 en ib2 vgp2 vgn2 outp2 outn2 vintp2 vintn2 vcm2 cmo2 cmi2 low vdd vdd low low tdt_integrator
xcmp2 vdd 0 en low vintp2 vintn2 vdd bs2 tdt_comparator
cwvgp2 vgp2 0 10f
cwvgn2 vgn2 0 10f
vprbp2 outp2 vintp2 dc 0 ac 0
vprbn2 outn2 vintn2 dc 0 ac 0 180
iinjp2 0 outp2 dc 0 ac 0
iinjn2 0 outn2 dc 0 ac 0 180
vprbc2 cmo2 cmi2 dc 0 ac 0
iinjc2 0 cmo2 dc 0 ac 0
ldcp2 vintp2 vgp2 1t
ldcn2 vintn2 vgn2 1t

* WAKE-UP IN THE IDLE STATE
* en rises at 1 us with the clock and run low, so tdt_phases holds phi1 and phi1e closed, as between conversions.
ven3 en3_src 0 pwl(0 0 1u 0 1.001u {vdd})
xben3 en3_src 0 0 vdd vdd en3 sky130_fd_sc_hd__buf_2
xcore3 vdd vdd 0 en3 pg3 pg3 pg3 e1_3 e8_3 ib3 tdt_core
cwe1_3 e1_3 0 15f
cwe8_3 e8_3 0 15f
cwib3 ib3 0 15f
xph3 vdd 0 en3 low low phi1_3 phi1b_3 phi1e_3 phi1eb_3 phi2_3 phi2b_3 phi2e_3 phi2eb_3 strobe3 tdt_phases
xfe3 vdd 0 e1_3 e8_3 low low low low vdd low phi1_3 phi1b_3 phi2_3 phi2b_3 vgp3 vgn3 tdt_frontend
xint3 vdd 0 en3 ib3 vgp3 vgn3 vintp3 vintn3 vintp3 vintn3 vcm3 cm3 cm3 phi1e_3 phi1eb_3 phi2e_3 phi2eb_3 low
+ tdt_integrator
xcmp3 vdd 0 en3 strobe3 vintp3 vintn3 vdd bs3 tdt_comparator
cwvgp3 vgp3 0 10f
cwvgn3 vgn3 0 10f

* The zero-current state of each core is also a DC solution, so the operating point is steered to the running one.
.nodeset v(pg1)={vdd-1.2} v(xcore1.sense)={vdd} v(pg2)={vdd-1.2} v(xcore2.sense)={vdd}

.control
op
let ibias1_ua=1e6*abs(i(vib1))
let ibias2_ua=1e6*abs(i(vib2))
let sel2=v(xfe2.sel)/v(vdd)
print ibias1_ua ibias2_ua sel2

* LOOP GAIN BY TIAN: VOLTAGE THEN CURRENT INJECTION
* The two copies share only ideal sources, so each run probes one loop in each copy. The antiphase sources carry
* their 180 degrees from the netlist; only their magnitude is switched here.
alter vprbp1 acmag=1
alter vprbn1 acmag=1
alter vprbc2 acmag=1
ac dec 20 1 1g
alter vprbp1 acmag=0
alter vprbn1 acmag=0
alter vprbc2 acmag=0
alter iinjp1 acmag=1
alter iinjn1 acmag=1
alter iinjc2 acmag=1
ac dec 20 1 1g
alter iinjp1 acmag=0
alter iinjn1 acmag=0
alter iinjc2 acmag=0
alter vprbc1 acmag=1
alter vprbp2 acmag=1
alter vprbn2 acmag=1
ac dec 20 1 1g
alter vprbc1 acmag=0
alter vprbp2 acmag=0
alter vprbn2 acmag=0
alter iinjc1 acmag=1
alter iinjp2 acmag=1
alter iinjn2 acmag=1
ac dec 20 1 1g
alter iinjc1 acmag=0
alter iinjp2 acmag=0
alter iinjn2 acmag=0

* differential: half the difference of the two sides
let tv=-(ac1.v(outp1)-ac1.v(outn1))/(ac1.v(vintp1)-ac1.v(vintn1))
let iy=(ac2.i(vprbp1)-ac2.i(vprbn1))/2
let ti=(1-iy)/iy
let tdm1=(tv*ti-1)/(tv+ti+2)
let tv=-(ac3.v(outp2)-ac3.v(outn2))/(ac3.v(vintp2)-ac3.v(vintn2))
let iy=(ac4.i(vprbp2)-ac4.i(vprbn2))/2
let ti=(1-iy)/iy
let tdm2=(tv*ti-1)/(tv+ti+2)

* common mode
let tv=-ac3.v(cmo1)/ac3.v(cmi1)
let iy=ac4.i(vprbc1)
let ti=(1-iy)/iy
let tcm1=(tv*ti-1)/(tv+ti+2)
let tv=-ac1.v(cmo2)/ac1.v(cmi2)
let iy=ac2.i(vprbc2)
let ti=(1-iy)/iy
let tcm2=(tv*ti-1)/(tv+ti+2)

let magdm1=db(tdm1)
let magdm2=db(tdm2)
let magcm1=db(tcm1)
let magcm2=db(tcm2)
let phdm1=180*cph(tdm1)/pi
let phdm2=180*cph(tdm2)/pi
let phcm1=180*cph(tcm1)/pi
let phcm2=180*cph(tcm2)/pi

* GAIN, CROSSOVERS AND MARGINS
* Each crossover is the last fall through 0 dB. Each margin is taken against the loop's own phase at 1 Hz, so a
* phase that cph wrapped by 360 degrees does not move it.
meas ac gain_db find magdm1 at=1
meas ac cm_gain_db find magcm1 at=1
meas ac ugf_phi1_hz when magdm1=0 fall=last
meas ac phx_dm1 find phdm1 at=ugf_phi1_hz
meas ac beta_ugb_hz when magdm2=0 fall=last
meas ac phx_dm2 find phdm2 at=beta_ugb_hz
meas ac cm_ugf_phi1_hz when magcm1=0 fall=last
meas ac phx_cm1 find phcm1 at=cm_ugf_phi1_hz
meas ac cm_ugf_phi2_hz when magcm2=0 fall=last
meas ac phx_cm2 find phcm2 at=cm_ugf_phi2_hz
let pm_phi1_deg=180+phx_dm1-360*floor((phdm1[0]+180)/360)
let pm_phi2_deg=180+phx_dm2-360*floor((phdm2[0]+180)/360)
let pm_cm_phi1_deg=180+phx_cm1-360*floor((phcm1[0]+180)/360)
let pm_cm_phi2_deg=180+phx_cm2-360*floor((phcm2[0]+180)/360)

* A core that stayed off at the operating point leaves the OTA unbiased, and sel = 1 would give a Cv packet
* instead of the alpha packet. In either case no margin is printed.
if (op1.ibias1_ua gt 0.5) & (op1.ibias2_ua gt 0.5) & (op1.sel2 lt 0.1)
  let phase_margin_deg=min(min(pm_phi1_deg,pm_phi2_deg),min(pm_cm_phi1_deg,pm_cm_phi2_deg))
else
  echo "a bias core did not start or sel is not 0"
end
print gain_db cm_gain_db ugf_phi1_hz beta_ugb_hz cm_ugf_phi1_hz cm_ugf_phi2_hz
print pm_phi1_deg pm_phi2_deg pm_cm_phi1_deg pm_cm_phi2_deg phase_margin_deg

* OUTPUT COMMON MODE 16 US AFTER EN RISES
* The 1 TH inductors would stall the time step at the first edge, and the phi2e copy has no part in this run.
alter ldcp2 = 1u
alter ldcn2 = 1u
save v(vintp3) v(vintn3) v(vcm3)
tran 20n 17u
meas tran vop3 find v(vintp3) at=17u
meas tran von3 find v(vintn3) at=17u
meas tran vcmref3 find v(vcm3) at=17u
let cm_error_mv=1000*((vop3+von3)/2-vcmref3)
print cm_error_mv
.endc
.end
