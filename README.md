# tokdietherm

tokdietherm is a duty-cycled die-temperature sensor macro for SKY130. It converts the junction
temperature to a 10-bit code for the digital diagnostics of an optical-transceiver chip. A
closed-loop dVbe core biases a separate readout pair of pnp transistors, a switched-capacitor
front end integrates either -Vbe or +alpha*dVbe every clock cycle, and a first-order incremental
sigma-delta loop counts the comparator's ones over 1,023 decisions. The density of ones is

    mu = alpha*dVbe / (Vbe + alpha*dVbe)

and the reading is T = A*mu + B, with A = 705.04 C and B = -276.9293 C (trim/reading.toml). One conversion takes 1,024 cycles of a 1 MHz clock, from a
supply of 1.62 to 1.98 V, over -40 to 105 C.

```
 en ───────────┬───────────────────────────────────────────────┐
               v                                               v
 ┌ tdt_core ──────────────────────┐ iro1, iro8 ┌ tdt_frontend ────────────────┐
 │ Q1 x1, Q2 x8, R (res_high_po)  ├───────────>│ QR1 x1, QR8 x8 readout pair  │
 │ cascoded PMOS mirror           │            │ Cv, alpha*Cv, 5-bit trim     ├─┐ vg
 │ tdt_core_amp, tdt_startup      │            │ select latch (open in phi1)  │ │
 │ amp_out = pgate = kick         │            └──^────────^───────^──────────┘ │
 └──────────────┬─────────────────┘            trim[4:0]  phases   bs           v
                │ iota              ┌ tdt_integrator ───────────────────────────────┐
                └──────────────────>│ tdt_ota (folded cascode), Cint, CDS           ├─ vint
 rst_int ──────────────────────────>│ reset switch, vcm and vth dividers            ├─ vth
                                    └───────────────────────────────────────────────┘
 clk, run ──> tdt_phases ──> phi1, phi1e, phi2, phi2e, strobe
 tdt_comparator (StrongARM, SR latch): vint against vth ──> bs
 tdt_ctrl (SystemVerilog): clk rst_n en start bs ──> run rst_int code[9:0] done
```

## Results

The figures below come from CI's run of `.ci/run` on a clean clone of commit 56b6ab8, started on
2026-12-26 at 12:54 UTC on this session's machine (8 cores), which ended with exit code 0 after 77
minutes (`signoff run` on signoff/tdt_core.toml and signoff/tokdietherm.toml, then `make test`, 182
passed). The last lines were `SIGNOFF PASS tdt_core` and `SIGNOFF OPEN tokdietherm`: the one row that
fails, supply_shift, is listed in signoff/pending. Nothing of tokdietherm is signed off. The commits
after 56b6ab8 change documentation, comments and plots only.

The same design had passed CI in 59 minutes on a faster machine (commit 7c55f76, 2026-12-26 00:06
UTC). On a machine of this speed that tree's CI ran past the 7,200 s that CI allows, because its
accuracy runs, its transistor conversions and the faults check's conversion each took two to three
times as long (doc/notes/ci_time_limit.md). Commit f1c5e53 and the two after it made the accuracy run
and the conversion cheaper without changing the circuits: the accuracy bench now sweeps the readout
pair on the core and front end alone and takes its packets at -40 and 105 C, and the conversion deck
truncates at trtol 7 with steps of up to 10 ns in the quiet parts. Every row's figure is that of the
run of 7c55f76 to the digits shown below, but for the untrimmed accuracy (0.71 to 3.89 C before) and
the worst trimmed sample at ff_hot (sample 8 before, sample 24 now, both 1.53 C).

Each figure says where it comes from:

- **extracted core**: tdt_core simulated from its drawn layout (capacitance-only extraction), with
  the other blocks as schematics. Every bench that instantiates tdt_core runs it this way.
- **schematic**: every block from its SPICE netlist.
- **model**: the real-number SystemVerilog model with rtl/tdt_ctrl.sv. Each run takes Vbe, dVbe and
  alpha at every trim code from two transistor runs of its own sample (extracted core, schematic front
  end and integrator: the readout sweep and trim caps on core and front end, the packets on the whole
  channel at -40 and 105 C), and the integrator's gain, residue and reset level and the comparator's
  offset from two short block runs of the same sample (benches/block_runs.py). The integrator's run
  holds a copy of the front end's caps and switches and a stand-in bias, so a change to tdt_frontend or
  tdt_core does not reach it (design review M3, open).
- **RTL** and **routed logic**: tdt_ctrl in Icarus, and after the kit's OpenROAD flow for sky130hd.

| Row | Specification's limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| accuracy_trimmed | within 3.0 C | 1.77 C (tt 1.57, ss_cold 1.77, ff_hot 1.53) | ss_cold sample 3 | model, 72 runs | met |
| accuracy_trimmed_stretch | within 2.0 C | 1.77 C | ss_cold sample 3 | model, 72 runs | met (stretch) |
| accuracy_untrimmed | reported | 0.70 to 3.90 C (worst tt 3.16, ss_cold 3.90, ff_hot 2.85) | ss_cold | model, 72 runs | reported |
| wakeup | at most 10 us | 2.70 us (tt 1.86, ff_hot 1.44) | ss_cold | extracted core | met (stretch 3 us met) |
| startup_idle | at most 0.1 uA | 1.1e-5 uA | ff_hot | extracted core | met |
| startup_ramp | at most 10 us | 1.18 us | tt | extracted core | met |
| ptat_loop_pm | at least 60 deg | 103.9 deg (up to 111.3 at ss_cold) | ff_hot | extracted core | met |
| ota_pm | at least 60 deg | 102.4 deg | tt | schematic | met |
| active_current | at most 100 uA | 55.2 uA | tt | extracted core in the whole channel | met |
| powerdown_current | at most 0.5 uA | 0.015 uA | ff_hot | extracted core in the whole channel | met |
| supply_shift | at most 0.3 C | 0.40 C (0.03 to 0.40 C over nine cases) | ff_hot, -40 C | extracted core | **unmet**, pending |
| conversion_typical | density error at most 0.016 | 0.0051 | tt | extracted core in the whole channel | met |
| conversion_corners | density error at most 0.016 | 0.0051 (ss_cold 0.0019, ff_hot 0.0023) | tt | extracted core in the whole channel | met |
| model_agreement | density delta at most 0.016 | 0 (56 of 128 ones on both sides) | tt, 27 C | model against extracted core in the whole channel | met |
| logic_bench | 0 failures | 0 failures in 82,539 checks over 56 conversions | - | RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 | - | RTL | met |
| flow_violations | 0 | 0 (routing DRC, antennas, unrouted nets, placement, slew and capacitance) | - | routed logic | met |
| flow_setup_slack | at least 0 ns | 17.03 ns (fast corner 19.06 ns) | slow, ss_n40C_1v60 | routed logic, 5 % derate | met |
| flow_hold_slack | at least 0 ns | 0.109 ns (slow corner 0.603 ns) | fast, ff_n40C_1v95 | routed logic, 5 % derate | met |

The project's own rows, in the same run:

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| conversion_select_hold | select changes in phi2, 0 | 0 | extracted core in the whole channel | met |
| wakeup_ptat_value | core current against dVbe/R, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | met |
| startup_ptat_value | the same after a supply ramp | 1.011 to 1.015 | extracted core | met |
| ptat_loop_tail_headroom | lvt tail Vsd at least 100 mV | 258 mV at ss_cold | extracted core | met |
| phases_strobe_hold | phi2e closed at least 30 ns after the strobe | 41.0 ns at ss_cold | schematic | met |
| core_ptat_value (signoff/tdt_core.toml) | dVbe across R against kT/q ln 8, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | met |

The drawn core passed DRC (KLayout and Magic), LVS (83 devices and 10 ports) and extraction
(773 fF of wiring) in signoff/tdt_core.toml; its area is 13,409 um². The layout is in
doc/tdt_core_layout.png. The control synthesises to 139 cells and routes in 2,266 um² at 51 % utilisation (flow bench, same
run).

The conversions of that run (128 decisions, trim code 16, extracted core in the whole channel,
reading from A and B below, untrimmed; one code of 128 is 5.5 C):

| Corner | Code of 128 | Density | Expected from its own Vbe and dVbe (alpha at its nominal 10) | Error | Reading | Supply current |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 56 | 0.4375 | 0.4324 | 0.0051 | 31.5 C | 55.2 uA |
| ss_cold, 1.62 V, -40 C | 43 | 0.3359 | 0.3379 | 0.0019 | -40.1 C | 39.1 uA |
| ff_hot, 1.98 V, 105 C | 70 | 0.5469 | 0.5446 | 0.0023 | 108.6 C | 80.8 uA |

The agreement bench's model, fed from block runs at tt and 27 C, also counted 56 ones in the same
128 decisions. Its block runs gave an integrator gain of 0.9989, a residue of -0.76 mV a cycle, a
reset level of 1.49 mV and a comparator offset of -0.04 mV (doc/notes/model_block_runs.md).

Packet settling (`make packets`, ss_cold, schematic front end and integrator on the extracted
core, a run of its own before this one): the alpha*Cv packet is 0.24 % (-40 C) and 0.19 % (30 C)
short of alpha*Cv*dVbe, and the Cv packet within 2e-4 of Cv*Vbe, against the plan's goal of 1e-4
(design review R3, not met). The part that trim at 30 C can't remove is about 0.08 C.

The datasheet's plots, made by `make plots` from the same run's folders: trimmed error against
temperature of all 72 accuracy runs (doc/accuracy_trimmed.png, model), the wake-up at tt
(doc/wakeup.png, extracted core) and the PTAT loop's gain and phase at tt (doc/ptat_loop.png,
extracted core).

### Planted faults

Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug, applied by
`signoff run` to a copy of the project. All five were caught in that run:

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| alpha_slip | alpha*Cv drawn one Cv short (alpha 9) | row conversion_typical | density error 0.0262 |
| alpha_slip_model | the same patch, through `make accuracy` | the production trim script refuses the typical part | reads 11.2 C at 30 C, needs trim 55.6 |
| core_miller_cap | the PTAT loop's Miller cap sized and drawn 6 x 6 um (0.09 pF) in place of 25 x 25 um (1.25 pF) | row ptat_loop_pm | -10.9 deg at ff_hot (-5.1 to -10.9 deg) |
| core_pair_drains | the lvt pair's drains swapped in layout/tdt_core.py | LVS of signoff/tdt_core.toml | devices wired differently |
| logic_done_partial | done raised one edge before the count is whole | row logic_bench | 157 failures |

### Check times

From build/signoff/*/report.json of that run, on 8 cores with nothing else running:

| Configuration | Check | Time |
|---|---|---|
| tdt_core | drc, lvs, pex, spec, faults | 6.6 s, 1.6 s, 1.6 s, 4.2 s, 2.5 s |
| tokdietherm | lock | 0 s |
| tokdietherm | spec (every bench at every corner, 8 at once) | 3,716 s |
| tokdietherm | faults (four entries) | 870 s |
| both | liberty, reference, arcs, logic, rebuilt, goals, lef | not applicable (no Liberty view, no goal with a bound, no LEF) |

Inside the spec check, which runs the benches in the order of the specification's rows: the 72
accuracy runs came first and took 27 minutes (one run took 161 to 245 s, 187 s on average, against
the plan's aim of 40 s); the typical transistor conversion took 22.5 minutes beside the nine supply
runs, and the ss_cold and ff_hot conversions 20.5 and 18.7 minutes after them; the agreement bench
took 21 minutes (its transistor conversion 18.5 minutes, the model with its block runs 2.5 minutes);
the logic bench 100 s, the flow about 100 s, the reset test under a second. The faults check's 870 s
are mostly one more typical conversion, for the alpha slip. The whole of CI took 77 minutes, against
the plan's aim of 30 minutes and CI's limit of 120 minutes.

## Reading and trim

A conversion counts the comparator's ones over 1,023 decisions. The reading is

    T = 705.04 C * code / 1023 - 276.9293 C

where A and B give the least worst error of the typical model (tt, no mismatch, trim code 16, with
the integrator's and comparator's figures from their block runs) over -40 to 105 C, and B holds
half a code. Trim scales alpha in steps of 0.288 % of alpha*Cv around
code 16, which moves the reading by about 0.5 C a code over -8.0 to +7.5 C. The production trim
takes one conversion at a known 30 C:

1. Hold the part at 30 C, set trim[4:0] to 16, raise en and wait at least 18 clock cycles.
2. Pulse start and read code when done rises.
3. Run `python3 trim/tdt_trim.py CODE 16`. It prints the trim code that brings the reading to
   29.703 C, the typical part's reading at 30 C, or refuses a code outside the trim span.
4. Program trim[4:0] with that code.

The datasheet (doc/datasheet.md) gives the pins, the timing of en, start and done, and the plots.

## Commands

| Command | What it runs |
|---|---|
| `make conversion` | one typical conversion of the whole channel on transistors (tt, 1.8 V, 27 C, trim 16), with the logic in d_cosim |
| `make test` | the project's own tests (measurement scripts, model, trim script and logic sequences); `.ci/run` calls it after `signoff run` |
| `make all` | the control's and the model's simulations in Icarus, and the drawn core's GDS |
| `make gds`, `make layout-png` | the core's layout from layout/tdt_core.py, and its picture in doc/ |
| `make model` | the real-number model with the control |
| `make accuracy` | the typical part's accuracy (tt, no mismatch) and the reading constants fitted to it |
| `make accuracy-samples` | every corner with its 24 mismatch samples, three runs at a time |
| `make agreement` | the model with its block runs against the transistor channel's 128 decisions at tt, 27 C (about 20 minutes) |
| `make logic` | the self-checking bench of the control around the model |
| `make reset` | the control's outputs after reset, in Icarus |
| `make flow` | the control through the kit's OpenROAD flow for sky130hd, routed, timed at the slow and fast corners |
| `make plots` | the datasheet's plots in doc/, from the run folders of `signoff run` (SPEC=folder to name another) |
| `make packets` | packet settling of front end and integrator at ss_cold, -40 and 30 C |
| `make crossings` | each block's shortest bench at the corner crossings (doc/crossings.rst), outside CI |
| `make signoff` | `signoff run signoff/tokdietherm.toml`, every check at every corner |

## Tools

The project needs `signoff`, the sign-off command installed on the machine, together with
ngspice 45 (with d_cosim and the Icarus shim), Icarus Verilog 13, KLayout's Python module and the
SKY130 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI
prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file; `tdt_core.spice` also holds the core's op-amp and start-up |
| `rtl/` | `tdt_ctrl.sv`, the conversion control and counter |
| `model/` | the real-number model of the analog top |
| `flow/` | the control's OpenROAD flow: its configuration, constraints and the script that reads its figures |
| `layout/` | the klayout.db script of the drawn core and the script of its picture |
| `trim/` | the production trim script and the reading constants |
| `benches/` | ngspice decks, command benches and the scripts that turn their output into figures |
| `crossings/` | the configuration of the corner crossings, which CI does not run |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the model, the trim script and the logic sequences |
| `doc/` | the datasheet, the design review, the crossings, notes on design failures, the plots and the script that makes them |
