* tokdietherm block run of the comparator: input offset for the model

* SUPPLY
vsupply vdd 0 {vdd}
ven en_src 0 {vdd}
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

* STROBE AND RESET
* The reset clears the SR latch, which an operating point leaves metastable, and one strobe at 20 ns decides.
vstrobe strobe_src 0 pwl(0 0 20n 0 21n {vdd} 30n {vdd} 31n 0)
vreset reset_src 0 pwl(0 {vdd} 10n {vdd} 11n 0)
xbstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_4
xbreset reset_src 0 0 vdd vdd reset sky130_fd_sc_hd__buf_1

* INPUTS
* Both come through 1 kOhm from vdd/3, the common mode that the integrator's CMFB holds on vintp and vintn.
vinp inp_src 0 {vdd/3}
vinn inn_src 0 {vdd/3}
rinp inp_src inp 1k
rinn inn_src inn 1k

* DEVICE UNDER TEST
xcmp vdd 0 en strobe inp inn reset bs tdt_comparator
cbs bs 0 10f $ select latch and logic input

* The StrongARM and SR latches are bistable: at the default reltol of 1e-3 a long time step let Newton land in
* the other state. 1e-4 keeps every decision, as in the other benches.
.option reltol=1e-4

.control
set num_threads=1
let high = @vsupply[dc]
let middle = high/3

* BISECTION
* Both limits first, then twelve halvings of the input difference. Every decision is printed with the level
* of bs at the end of its run, and the script checks them. Steps of up to 1 ns between the edges take each run
* to a third of the time of steps held at 0.05 ns; the offsets of tt and four mismatch samples at ss_cold and
* ff_hot moved by one halving (24 uV) at most.
save v(bs)
let limit = 0.05
let low = -limit
let top = limit
foreach side -1 1
  let difference = $side*limit
  let plus = middle + difference
  alter vinp dc = $&plus
  tran 0.05n 50n 0 1n
  let decided = v(bs)[length(v(bs)) - 1]
  echo "comparator $&difference $&decided"
  destroy all
end
let step = 0
while step < 12
  let difference = (low + top)/2
  let plus = middle + difference
  alter vinp dc = $&plus
  tran 0.05n 50n 0 1n
  let decided = v(bs)[length(v(bs)) - 1]
  echo "comparator $&difference $&decided"
  if decided > high/2
    let top = difference
  else
    let low = difference
  end
  destroy all
  let step = step + 1
end
.endc
