.subckt tdt_analog vdd vss en clk run rst_int trim0 trim1 trim2 trim3 trim4 bs

* BIAS CORE
* The start-up is fed from the main supply here. Its own pin exists only so that
* the wake-up bench can measure it, and kick joins pgate for the same reason.
xcore vdd vdd vss en pgate pgate pgate iro1 iro8 iota tdt_core

* FRONT END
xfe vdd vss iro1 iro8 trim0 trim1 trim2 trim3 trim4 bs phi1 phi1b phi2 phi2b vgp vgn tdt_frontend

* INTEGRATOR
* The OTA's outputs and its common-mode control are joined here, as amp_out and pgate are for the core, so that
* the loop bench can open either loop between pins.
xint vdd vss en iota vgp vgn vintp vintn vintp vintn vcm cmfb cmfb phi1e phi1eb phi2e phi2eb rst_int tdt_integrator

* COMPARATOR
xcmp vdd vss en strobe vintp vintn rst_int bs tdt_comparator

* PHASES
xph vdd vss en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe tdt_phases

* WIRE ESTIMATES
cwiro1 iro1 vss 15f $ core to front end, about 150 um
cwiro8 iro8 vss 15f
cwiota iota vss 15f
cwvintp vintp vss 10f
cwvintn vintn vss 10f
cwvcm vcm vss 10f
cwbs bs vss 5f

.ends tdt_analog
