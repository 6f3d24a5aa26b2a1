* tdt_integrator with the comparator as its load, differential packets from a stand-in front end

.include ../spice/tdt_integrator.spice

.param cvw=11 cvl=11         $ Cv 0.25 pF
.param acvw=35.2 acvl=35.2   $ alpha*Cv 2.5 pF
.param trw=7.2 trl=7.2       $ unselected trim, 15 x 7.2 fF
.param cintw=27.2 cintl=27.2 $ Cint inside tdt_integrator
.param dwc={sw_cap_mim_dw*1e6}

vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd}

* Carries the kit's cap ratios into the control section, not connected to the circuit.
vcvratio cvratio 0 {(cvw+dwc)*(cvl+dwc)/((cintw+dwc)*(cintl+dwc))}
vacvratio acvratio 0 {(acvw+dwc)*(acvl+dwc)/((cintw+dwc)*(cintl+dwc))}

* BIAS STAND-IN
* The resistor-fed cascoded mirror of ota_loop, 2.0 uA at tt into iota.
xrref vdd nref 0 sky130_fd_pr__res_high_po w=0.35 l=540
xnref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xnmir pshift nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xrshift pgate pshift 0 sky130_fd_pr__res_high_po w=0.35 l=100
xpdio pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xpsrc pc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
xpcas iota pshift pc vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* PHASES
* One cycle is phi1 65 to 505 ns and phi2 515 to 1040 ns. The strobe is high from 990 to 1000 ns and phi2e falls at
* 1035 ns, so that the OTA undoes the kickback of both strobe edges before the integrator opens; phi2 follows at 1040 ns.
vp1 p1raw 0 pulse(0 {vdd} 65n 1n 1n 439n 1000n)
vp1e p1eraw 0 pulse(0 {vdd} 65n 1n 1n 434n 1000n)
vp2 p2raw 0 pulse(0 {vdd} 515n 1n 1n 524n 1000n)
vp2e p2eraw 0 pulse(0 {vdd} 515n 1n 1n 519n 1000n)
vstb sraw 0 pulse(0 {vdd} 990n 1n 1n 9n 1000n)
vrst rraw 0 pwl(0 {vdd} 3500n {vdd} 3501n 0)
* Packets alpha*Cv, alpha*Cv, Cv, Cv, Cv, alpha*Cv, Cv, alpha*Cv, alpha*Cv take vintp from vcm - 0.24 V to vcm + 0.27 V,
* and vintn the other way.
vsel selraw 0 pwl(0 0 5280n 0 5281n {vdd} 8280n {vdd} 8281n 0 9280n 0 9281n {vdd} 10280n {vdd} 10281n 0)
xbp1 p1raw 0 0 vdd vdd phi1 sky130_fd_sc_hd__buf_2
xbp1e p1eraw 0 0 vdd vdd phi1e sky130_fd_sc_hd__buf_2
xbp2 p2raw 0 0 vdd vdd phi2 sky130_fd_sc_hd__buf_2
xbp2e p2eraw 0 0 vdd vdd phi2e sky130_fd_sc_hd__buf_2
xip1 phi1 0 0 vdd vdd phi1b sky130_fd_sc_hd__inv_2
xip1e phi1e 0 0 vdd vdd phi1eb sky130_fd_sc_hd__inv_2
xip2 phi2 0 0 vdd vdd phi2b sky130_fd_sc_hd__inv_2
xip2e phi2e 0 0 vdd vdd phi2eb sky130_fd_sc_hd__inv_2
xbstb sraw 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbrst rraw 0 0 vdd vdd rst_int sky130_fd_sc_hd__buf_2
xbsel selraw 0 0 vdd vdd sel sky130_fd_sc_hd__buf_1

* FRONT-END STAND-IN
* Fixed emitter levels behind the emitter resistance replace the readout pair (Vbe 0.65 V, dVbe 54 mV). The P
* half runs Cv from vss to e1 and alpha*Cv from e1 to e8, the N half the opposite sequence.
ve1 e1src 0 0.65
re1 e1src e1 6.5k
ve8 e8src 0 0.596
re8 e8src e8 6.5k
xisel sel 0 0 vdd vdd selb sky130_fd_sc_hd__inv_1
xgcv phi2 sel 0 0 vdd vdd gcv sky130_fd_sc_hd__and2_1
xgacv phi2 selb 0 0 vdd vdd gacv sky130_fd_sc_hd__and2_1
xigcv gcv 0 0 vdd vdd gcvb sky130_fd_sc_hd__inv_1
xigacv gacv 0 0 vdd vdd gacvb sky130_fd_sc_hd__inv_1

* The cap that is not selected holds its phase-1 level through phi2, as in tdt_frontend. A floating one would
* take its capacitance off the summing node and make the packet's kick on it several times larger.
xhcv phi1 selb 0 0 vdd vdd hcv sky130_fd_sc_hd__or2_1
xhacv phi1 sel 0 0 vdd vdd hacv sky130_fd_sc_hd__or2_1
xihcv hcv 0 0 vdd vdd hcvb sky130_fd_sc_hd__inv_1
xihacv hacv 0 0 vdd vdd hacvb sky130_fd_sc_hd__inv_1

* P half
xcvp vgp bcvp sky130_fd_pr__cap_mim_m3_1 w={cvw} l={cvl}
xacvp vgp bacvp sky130_fd_pr__cap_mim_m3_1 w={acvw} l={acvl}
xtrimp vgp e1 sky130_fd_pr__cap_mim_m3_1 w={trw} l={trl}
xcvgndp bcvp hcv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcve1np bcvp gcv e1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcve1pp bcvp gcvb e1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xacve1np bacvp hacv e1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacve1pp bacvp hacvb e1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xacve8np bacvp gacv e8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacve8pp bacvp gacvb e8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvgp vgp 0 30f $ wire estimate, front end to integrator

* N half
xcvn vgn bcvn sky130_fd_pr__cap_mim_m3_1 w={cvw} l={cvl}
xacvn vgn bacvn sky130_fd_pr__cap_mim_m3_1 w={acvw} l={acvl}
xtrimn vgn e1 sky130_fd_pr__cap_mim_m3_1 w={trw} l={trl}
xcvgndn bcvn gcv 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcve1nn bcvn hcv e1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcve1pn bcvn hcvb e1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xacve1nn bacvn gacv e1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacve1pn bacvn gacvb e1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xacve8nn bacvn hacv e8 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xacve8pn bacvn hacvb e8 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cwvgn vgn 0 30f $ wire estimate, front end to integrator

* DEVICES UNDER TEST
xint vdda 0 en iota vgp vgn vintp vintn vintp vintn vcm cmfb cmfb phi1e phi1eb phi2e phi2eb rst_int tdt_integrator
xcmp vddc 0 en strobe vintp vintn rst_int bs tdt_comparator
cbs bs 0 10f $ select latch and logic input

.save v(vintp) v(vintn) v(vcm) v(bcvp) v(bacvp) v(bcvn) v(bacvn) v(bs) i(vdda) i(vddc) v(cvratio) v(acvratio)

* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state, and the comparator's decision came out wrong for inputs up to 180 mV. 1e-4 keeps every decision.
.option reltol=1e-4
.tran 0.2n 12050n

.control
run

* SAMPLE AT THE END OF EACH PHASE
* Three reset cycles let vcm recover from the start of the phases. Packet k is integrated in phi2 from 3515 ns + k us.
* Steps and plate moves are differential, P side less N side; the swing is each output's against vcm.
linearize v(vintp) v(vintn) v(vcm) v(bcvp) v(bacvp) v(bcvn) v(bacvn) i(vdda) i(vddc) v(cvratio) v(acvratio)
let vdiff=v(vintp)-v(vintn)
let rcv=v(cvratio)[0]
let racv=v(acvratio)[0]
let npk=9
let tstep=time[1]-time[0]
let vref=vector(npk+1)
let vend=vector(npk+1)
let vset=vector(npk+1)
let vpre=vector(npk+1)
let dcv=vector(npk+1)
let dacv=vector(npk+1)
let swlow=vector(npk+1)
let swhigh=vector(npk+1)
let cmerr=vector(npk+1)
let vref[0]=vdiff[floor(3495e-9/tstep)]
let k=0
while k < npk
  let iend=floor((4030e-9+k*1e-6)/tstep)
  let iph1=floor((3495e-9+k*1e-6)/tstep)
  let iset=floor((3915e-9+k*1e-6)/tstep)
  let ipre=floor((3985e-9+k*1e-6)/tstep)
  let vend[k]=vdiff[iend]
  let vset[k]=vdiff[iset]
  let vpre[k]=vdiff[ipre]
  let dcv[k]=v(bcvp)[iend]-v(bcvp)[iph1]-v(bcvn)[iend]+v(bcvn)[iph1]
  let dacv[k]=v(bacvp)[iend]-v(bacvp)[iph1]-v(bacvn)[iend]+v(bacvn)[iph1]
  let swp=v(vintp)[iend]-v(vcm)[iend]
  let swn=v(vintn)[iend]-v(vcm)[iend]
  let swlow[k]=min(swp,swn)
  let swhigh[k]=max(swp,swn)
  let cmerr[k]=(v(vintp)[ipre]+v(vintn)[ipre])/2-v(vcm)[ipre]
  let vref[k+1]=vend[k]
  let k=k+1
end

* STEP AGAINST C*DV/CINT
* The settling error compares vintp - vintn 400 ns into phi2 with its value 5 ns before the strobe. It includes
* the 6.5 kOhm emitter resistance in series with alpha*Cv, so it is not the OTA alone. What the strobe's kick
* leaves on vintp - vintn when phi2e opens, 30 ns after the strobe falls, is kick_residue_mv.
let ncv=0
let nacv=0
let scv=0
let sacv=0
let icv=0
let iacv=0
let errmax=0
let setmax=0
let kickmax=0
let k=0
while k < npk
  let step=vend[k]-vref[k]
  let ideal=-(rcv*dcv[k]+racv*dacv[k])
  let err=abs(step-ideal)
  let sete=abs(vset[k]-vpre[k])/abs(step)
  let kick=vend[k]-vpre[k]
  if abs(kick) > abs(kickmax)
    let kickmax=kick
  end
  if err > errmax
    let errmax=err
  end
  if sete > setmax
    let setmax=sete
  end
  if abs(dcv[k]) > abs(dacv[k])
    let ncv=ncv+1
    let scv=scv+step
    let icv=icv+ideal
  else
    let nacv=nacv+1
    let sacv=sacv+step
    let iacv=iacv+ideal
  end
  let k=k+1
end
let step_cv_mv=1000*scv/ncv
let ideal_cv_mv=1000*icv/ncv
let step_acv_mv=1000*sacv/nacv
let ideal_acv_mv=1000*iacv/nacv
let step_error_mv=1000*errmax
let gain_error_pct=100*((step_cv_mv-step_acv_mv)/(ideal_cv_mv-ideal_acv_mv)-1)
let offset_mv=step_cv_mv-(1+gain_error_pct/100)*ideal_cv_mv
let settle_error_ppm=1e6*setmax
let kick_residue_mv=1000*kickmax
let vint_low_mv=1000*vecmin(swlow[0,npk-1])
let vint_high_mv=1000*vecmax(swhigh[0,npk-1])

* COMMON MODE AT THE WIDEST STATE
* Output common mode against vcm 5 ns before the strobe, where each packet has settled, at the packet end with the
* largest |vintp - vintn|. Through the halves' mismatch a common mode that follows the state bends the steps, and
* the common-mode feedback works hardest at the widest state.
let kwide=0
let k=1
while k < npk
  if abs(vend[k]) > abs(vend[kwide])
    let kwide=k
  end
  let k=k+1
end
let wide_state_mv=1000*vend[kwide]
let cm_error_wide_mv=1000*cmerr[kwide]
let cm_error_worst_mv=1000*vecmax(abs(cmerr[0,npk-1]))

* LOWEST OUTPUT, SLEWING INCLUDED
let i1=floor(3495e-9/tstep)
let i2=floor(12e-6/tstep)
let vout_min_mv=1000*min(vecmin(v(vintp)[i1,i2]),vecmin(v(vintn)[i1,i2]))

* SUPPLY CURRENT OVER THE PACKETS
let i1=floor(4e-6/tstep)
let idd_ua=-1e6*mean(i(vdda)[i1,i2])
let idd_cmp_ua=-1e6*mean(i(vddc)[i1,i2])
print step_cv_mv ideal_cv_mv step_acv_mv ideal_acv_mv gain_error_pct offset_mv step_error_mv settle_error_ppm kick_residue_mv
print vint_low_mv vint_high_mv vout_min_mv idd_ua idd_cmp_ua
print wide_state_mv cm_error_wide_mv cm_error_worst_mv
.endc
.end
