* tdt_ota loop gain in the phi1e and phi2e configurations of tdt_integrator, by Tian's probe at ota_out
* The caps' top plates sit on the OTA input in both. Between the phases every feedback switch is open and the
* OTA is out of any loop, so those two are all its closed-loop configurations.

.include ../spice/tdt_integrator.spice

* SUPPLY AND STATIC CONTROLS
vdd vdd 0 {vdd}
ven en 0 {vdd}
vlow low 0 0

* PHI1E: UNITY FEEDBACK, CAPS SAMPLING
* phi1 is closed, so the select latch is transparent and bs = 0 holds alpha*Cv on e1 and Cv at vss.
xcore1 vdd vdd 0 en pg1 pg1 pg1 e1_1 e8_1 ib1c tdt_core
vib1 ib1c ib1 0 $ ammeter, so the bench can tell a core that did not start
cwe1_1 e1_1 0 15f $ wire estimate, core to front end
cwe8_1 e8_1 0 15f
cwib1 ib1 0 15f
xfe1 vdd 0 e1_1 e8_1 low low low low vdd low vdd low low vdd vg1 tdt_frontend
xint1 vdd 0 en ib1 vg1 out1 vint1 vcm1 vth1 vdd low low vdd low tdt_integrator
xcmp1 vdd 0 en low vint1 vth1 vdd bs1 tdt_comparator $ rst high, or the SR latch sits metastable
cwvg1 vg1 0 10f $ wire estimate
vprb1 out1 vint1 dc 0 ac 0
iinj1 0 out1 dc 0 ac 0

* PHI2E: CINT FEEDBACK, ONE ALPHA PACKET
* The front end's phi1 pin clocks only the select latch, and the plate switches take phase 1 from phi1b. Both
* are held high, so the latch is transparent and bs = 0 puts alpha*Cv on e8 and Cv at vss without a stored
* state that the operating point could pick. The inductor gives vg a DC path only, because nothing else sets it
* in this configuration.
xcore2 vdd vdd 0 en pg2 pg2 pg2 e1_2 e8_2 ib2c tdt_core
vib2 ib2c ib2 0
cwe1_2 e1_2 0 15f
cwe8_2 e8_2 0 15f
cwib2 ib2 0 15f
xfe2 vdd 0 e1_2 e8_2 low low low low vdd low vdd vdd vdd low vg2 tdt_frontend
xint2 vdd 0 en ib2 vg2 out2 vint2 vcm2 vth2 low vdd vdd low low tdt_integrator
xcmp2 vdd 0 en low vint2 vth2 vdd bs2 tdt_comparator
cwvg2 vg2 0 10f
vprb2 out2 vint2 dc 0 ac 0
iinj2 0 out2 dc 0 ac 0
ldc2 vint2 vg2 1g

* The zero-current state of each core is also a DC solution, so the operating point is steered to the running one.
.nodeset v(pg1)={vdd-1.2} v(xcore1.sense)={vdd} v(pg2)={vdd-1.2} v(xcore2.sense)={vdd}

.control
op
let ibias1_ua=1e6*abs(i(vib1))
let ibias2_ua=1e6*abs(i(vib2))
let sel2=v(xfe2.sel)/v(vdd)
print ibias1_ua ibias2_ua sel2

* LOOP GAIN BY TIAN: VOLTAGE THEN CURRENT INJECTION, EACH LOOP ON ITS OWN
alter vprb1 acmag=1
ac dec 40 1 1g
alter vprb1 acmag=0
alter iinj1 acmag=1
ac dec 40 1 1g
alter iinj1 acmag=0
alter vprb2 acmag=1
ac dec 40 1 1g
alter vprb2 acmag=0
alter iinj2 acmag=1
ac dec 40 1 1g

let tv1=-ac1.v(out1)/ac1.v(vint1)
let iy1=ac2.i(vprb1)
let ti1=(1-iy1)/iy1
let t1=(tv1*ti1-1)/(tv1+ti1+2)
let tv2=-ac3.v(out2)/ac3.v(vint2)
let iy2=ac4.i(vprb2)
let ti2=(1-iy2)/iy2
let t2=(tv2*ti2-1)/(tv2+ti2+2)
let mag1=db(t1)
let mag2=db(t2)
let ph1=180*cph(t1)/pi
let ph2=180*cph(t2)/pi

* GAIN, CROSSOVERS AND MARGINS

meas ac gain_db find mag1 at=1
meas ac ugf_phi1_hz when mag1=0
meas ac phc1 find ph1 at=ugf_phi1_hz
meas ac beta_ugb_hz when mag2=0
meas ac phc2 find ph2 at=beta_ugb_hz
let ph01=ph1[0]
let ph02=ph2[0]
let pm_phi1_deg=180+phc1-360*floor((ph01+180)/360)
let pm_phi2_deg=180+phc2-360*floor((ph02+180)/360)
* A core that stayed off at the operating point leaves the OTA unbiased, and sel = 1 would give a Cv packet
* instead of the alpha packet. In either case no margin is printed.
if (op1.ibias1_ua gt 0.5) & (op1.ibias2_ua gt 0.5) & (op1.sel2 lt 0.1)
  let phase_margin_deg=min(pm_phi1_deg,pm_phi2_deg)
else
  echo "a bias core did not start or sel is not 0"
end
print gain_db ugf_phi1_hz beta_ugb_hz pm_phi1_deg pm_phi2_deg phase_margin_deg
.endc
.end
