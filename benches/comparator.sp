* tdt_comparator decision time, offset and kickback

.param vcm={vdd/3}

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ven en 0 {vdd}

* STROBE AND RESET
* The strobe is high for 19 ns in a 40 ns period. rst clears the SR latch, which the operating point leaves metastable.
vstb sraw 0 pulse(0 {vdd} 20n 1n 1n 19n 40n)
vrst rraw 0 pwl(0 {vdd} 10n {vdd} 11n 0)
xbstb sraw 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2
xbrst rraw 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2

* INPUTS
* Both inputs sit at vcm, as the integrator's two outputs do, and move by half the difference each. Differences
* of -1, +1 and -1 mV, then a ramp from -10 to +10 mV and back, 0.2 mV a decision.
vinp psrc 0 pwl(0 {vcm-0.5m} 55n {vcm-0.5m} 56n {vcm+0.5m} 95n {vcm+0.5m} 96n {vcm-0.5m} 135n {vcm-0.5m} 136n {vcm-5m} 200n {vcm-5m} 4200n {vcm+5m} 4300n {vcm+5m} 8300n {vcm-5m})
vinn nsrc 0 pwl(0 {vcm+0.5m} 55n {vcm+0.5m} 56n {vcm-0.5m} 95n {vcm-0.5m} 96n {vcm+0.5m} 135n {vcm+0.5m} 136n {vcm+5m} 200n {vcm+5m} 4200n {vcm-5m} 4300n {vcm-5m} 8300n {vcm+5m})
rinp psrc pmeas 1k
rinn nsrc nmeas 1k
vkickp pmeas inp 0 $ kickback ammeters
vkick nmeas inn 0

* DEVICE UNDER TEST
xdut vddc 0 en strobe inp inn rst bs tdt_comparator
cbs bs 0 10f $ select latch and logic input

.save v(vdd) v(strobe) v(bs) v(psrc) v(nsrc) i(vkick) i(vkickp) i(vddc)

.tran 0.05n 8400n

.control
run
let vh=0.5*v(vdd)[0]

* DECISION AT 1 MV, RISING AND FALLING BS
meas tran trise when v(strobe)=$&vh rise=2
meas tran tbsrise when v(bs)=$&vh rise=1 from=60n
meas tran tfall when v(strobe)=$&vh rise=3
meas tran tbsfall when v(bs)=$&vh fall=1 from=100n
let decision_ns=1e9*max(tbsrise-trise,tbsfall-tfall)

* OFFSET FROM THE RAMP
meas tran tup when v(bs)=$&vh rise=1 from=200n
let vdiff=v(psrc)-v(nsrc)
meas tran vup find vdiff at=tup
meas tran tdown when v(bs)=$&vh fall=1 from=4300n
meas tran vdown find vdiff at=tdown
let offset_mv=1000*(vup+vdown)/2

* KICKBACK, ONE EVALUATION
* Only the difference of the two inputs' kicks reaches the differential integrator.
let tend=trise+19e-9
meas tran qeval integ i(vkick) from=$&trise to=$&tend
meas tran qevalp integ i(vkickp) from=$&trise to=$&tend
let kickback_fc=1e15*abs(qeval)
let kickback_diff_fc=1e15*abs(qevalp-qeval)

meas tran iavg avg i(vddc) from=200n to=4200n
let idd_ua=-1e6*iavg
print decision_ns offset_mv kickback_fc kickback_diff_fc idd_ua
.endc
.end
