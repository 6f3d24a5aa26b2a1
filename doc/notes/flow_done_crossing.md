# done timed against clk with a 20 ns crossing bound

## What failed

The first constraint set gave code and done an output delay of 500 ns against clk, and bounded
every path from the start clock into the clk domain at 20 ns. OpenSTA on the synthesised netlist
then reported the path from start_flag to done at -482 ns slack at the slow corner. The 20 ns bound
had the 500 ns output delay taken off it.

## Cause

start_flag gates done directly, so done falls as soon as start rises, without a clk edge. That
path starts in the start domain and ends at a port that was timed against clk. An output delay
belongs to the receiving domain, and the host does not read done on clk.

## Fix

code and done are now timed against a virtual clock host, with an output delay of 0 and a 20 ns
bound from clk and start, and no hold check. The host clocks code in only after it has seen done,
so the bound needs to cover only the skew between the two. run and rst_int keep their output delay
against clk, because tdt_phases and the integrator act on the next falling clock edge. The routed
design meets every bound at both corners (flow bench).
