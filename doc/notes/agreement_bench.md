# Agreement of the model with the transistors

## Design

The agreement bench (benches/agreement.py) runs at tt, 27 C. It builds the model's tables and
parameters from the same block runs as the accuracy bench, runs the model with a 129-cycle tdt_ctrl
(build/model/accuracy_tb_129.vvp) at 27 C and the trim code of the conversion deck, and then runs
benches/conversion.sp itself through the corner's header and cell netlist. The deck is taken whole: its
includes and its control binary are pointed at the project, and its trim code and cycle count are read
from it, so the two sides cannot drift apart. Both counts go over the same 128 decisions after one reset
cycle. density_delta is |code_model - code_transistors| / 128.

## First result

`signoff sim signoff/tokdietherm.toml agreement --corner tt`, extracted core, other blocks schematic:

| Figure | Value |
|---|---|
| code_transistors, density_transistors | 56, 0.4375 |
| code_model, density_model | 56, 0.4375 |
| density_delta | 0 (the specification's limit is 0.016) |
| Run time | 28.3 min, of which the transistor conversion took 26.2 min and the model with its block runs 2.2 min |

The two bitstreams are the same for the first 36 decisions and then run out of phase, 26 of the 128
decisions differing with the same count of ones. The model's continuous density at 27 C is 55.06 / 128
with the integrator's residue and 55.37 / 128 without it, so both give a count of 56 there.

## Differential channel

`signoff sim signoff/tokdietherm.toml agreement --corner tt` on the tree of commit 2de128a (2026-12-26, 8 cores,
other runs beside it), with the model's integrator figures from the closed-loop packet runs at -40 and 105 C
taken to 27 C:

| Figure | Value |
|---|---|
| code_transistors, density_transistors | 56, 0.4375 |
| code_model, density_model | 56, 0.4375 |
| density_delta | 0 (the specification's limit is 0.016) |
| Run time | 12.2 min, of which the transistor conversion took 10.5 min and the model with its runs 1.7 min |

## Buffer missing from the cell netlist

### What failed

The first transistor run of the bench would have stopped on an unknown subcircuit
sky130_fd_sc_hd__buf_2, which drives en, rst_n, start, run and rst_int in the conversion deck.

### Cause

signoff writes into a command bench's netlist only the cells that its listed blocks use. For a plain
deck it also adds the kit cells that the deck instantiates, which is why the conversion bench runs.

### Fix

The bench copies the subcircuits of every kit standard cell that the deck and its included files
instantiate and that the netlist lacks from the kit's sky130_fd_sc_hd library into its run folder, and
includes that file after the netlist. A cell that the kit lacks stops the bench.
