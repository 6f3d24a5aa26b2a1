# tokdietherm

tokdietherm is a die-temperature sensor macro for SKY130. It converts the junction temperature to a
10-bit code for the digital diagnostics of an optical-transceiver chip, from 1.62 to 1.98 V over -40 to
105 C. A closed-loop dVbe core biases a separate readout pair of pnp transistors. In every cycle of a
1 MHz clock a fully differential switched-capacitor front end puts either -Vbe or +alpha*dVbe onto a
CDS integrator, and a first-order incremental sigma-delta loop counts the comparator's ones over 1,023
decisions. The density of ones is mu = alpha*dVbe / (Vbe + alpha*dVbe), and the reading is T = A*mu + B.

```
 en ───────────┬──────────────────────────────────────────────────┐
               v                                                  v
 ┌ tdt_core ──────────────────────┐ iro1, iro8 ┌ tdt_frontend ──────────────────────┐
 │ Q1 x1, Q2 x8, R (res_high_po)  ├───────────>│ QR1 x1, QR8 x8 readout pair        │
 │ cascoded PMOS mirror           │            │ P half: Cv, alpha*Cv, 5-bit trim   ├─ vgp ─┐
 │ tdt_core_amp, tdt_startup      │            │ N half: the same, mirrored plates  ├─ vgn ─┤
 │ amp_out = pgate = kick         │            │ select latch (open in phi1)        │       │
 └──────────────┬─────────────────┘            └──^───────────^──────────^──────────┘       │
                │ iota                         trim[4:0]    phases      bs                  v
                │                   ┌ tdt_integrator ──────────────────────────────────────────┐
                └──────────────────>│ tdt_ota: folded cascode, continuous-time CMFB            ├─ vintp
 rst_int ──────────────────────────>│ Cint and CDS on each side, reset switches                ├─ vintn
                                    │ vcm divider (vdd/3), the common-mode reference           ├─ vcm
                                    │ pins ota_outp/n and cmfb_out/in, joined in tdt_analog    │
                                    └──────────────────────────────────────────────────────────┘
 clk, run ──> tdt_phases ──> phi1, phi1e, phi2, phi2e, strobe
 tdt_comparator (StrongARM, SR latch): vintp against vintn ──> bs
 tdt_ctrl (SystemVerilog): clk rst_n en start bs ──> run rst_int code[9:0] done
```

## Results

All figures come from CI's run of `.ci/run` on a clean clone of commit 17c6a02 (2026-12-27, 00:09 UTC,
8 cores), which ended with exit code 0 after 58 minutes on `SIGNOFF PASS tdt_core` and
`SIGNOFF PASS tokdietherm`, with nothing pending. The extracted core is tdt_core from its drawn layout
with the other blocks as schematics. The model is fed from transistor runs of each mismatch sample.

| Row | Specification's limit | Worst figure, where | Source | Status |
|---|---|---|---|---|
| accuracy_trimmed | within 3.0 C | 1.39 C, ff_hot sample 11 (tt 1.36, ss_cold 1.27) | model, 72 runs | met |
| accuracy_trimmed_stretch | within 2.0 C | 1.39 C | model, 72 runs | met |
| accuracy_untrimmed | reported | 0.71 to 4.12 C (worst tt 2.79, ss_cold 4.12, ff_hot 4.12) | model, 72 runs | reported |
| wakeup | at most 10 us | 2.70 us, ss_cold (tt 1.86, ff_hot 1.44) | extracted core | met, stretch 3 us met |
| startup_idle | at most 0.1 uA | 1.1e-5 uA, ff_hot | extracted core | met |
| startup_ramp | at most 10 us | 1.18 us, tt | extracted core | met |
| ptat_loop_pm | at least 60 deg | 103.9 deg, ff_hot | extracted core | met |
| ota_pm | at least 60 deg | 65.6 deg, ss_cold, common-mode loop in phi2e | extracted core | met |
| active_current | at most 100 uA | 79.0 uA, tt | extracted core, whole channel | met |
| powerdown_current | at most 0.5 uA | 0.018 uA, ff_hot | extracted core, whole channel | met |
| supply_shift | at most 0.3 C | 0.137 C, ss_cold at -40 C (0.002 to 0.137 C over nine cases) | extracted core | met |
| conversion_typical | density error at most 0.016 | 0.0051, tt | extracted core, whole channel | met |
| conversion_corners | density error at most 0.016 | 0.0060, ss_cold (ff_hot 0.0023) | extracted core, whole channel | met |
| model_agreement | density delta at most 0.016 | 0, 56 of 128 ones on both sides, tt at 27 C | model against extracted core | met |
| logic_bench | 0 failures | 0 in 82,539 checks over 56 conversions | RTL around the model | met |
| logic_reset | 0 unknown outputs | 0 | RTL | met |
| flow_violations | 0 | 0 | routed logic | met |
| flow_setup_slack | at least 0 ns | 17.03 ns, slow corner (fast 19.06 ns) | routed logic, 5 % derate | met |
| flow_hold_slack | at least 0 ns | 0.109 ns, fast corner (slow 0.603 ns) | routed logic, 5 % derate | met |

The project's own rows, in the same run:

| Row | Limit | Worst figure, where | Source | Status |
|---|---|---|---|---|
| conversion_select_hold | select changes in phi2, 0 | 0 at every corner | extracted core, whole channel | met |
| conversion_lowest_output | either output at least 0.29 V from run to done | 0.339 V, ss_cold (tt 0.432, ff_hot 0.491 V) | extracted core, whole channel | met |
| conversion_wrong_decisions | decisions against the sign of vintp - vintn beyond 5 mV, 0 | 0 at every corner | extracted core, whole channel | met |
| ota_cm_settle | output common mode within 10 mV of vcm 16 us after en | -1.56 mV, ff_hot (tt -1.55, ss_cold -1.48) | extracted core | met |
| integrator_common_mode_swing | common mode within 10 mV of vcm at the widest state | -1.48 mV, ff_hot (tt -1.47, ss_cold -0.76) | schematic | met |
| wakeup_ptat_value | core current against dVbe/R, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | met |
| startup_ptat_value | the same after a supply ramp | 1.011 to 1.015 | extracted core | met |
| ptat_loop_tail_headroom | lvt tail Vsd at least 100 mV | 258 mV, ss_cold | extracted core | met |
| phases_strobe_hold | phi2e closed at least 30 ns after the strobe | 41.0 ns, ss_cold | schematic | met |
| core_ptat_value (signoff/tdt_core.toml) | dVbe across R against kT/q ln 8, 0.95 to 1.05 | 1.015 | extracted core | met |

The drawn core passed DRC (KLayout and Magic), LVS (83 devices and 10 ports) and extraction (773 fF of
wiring) in signoff/tdt_core.toml. Its area is 13,409 um², and the layout is in doc/tdt_core_layout.png.
signoff's KLayout deck does not hold the kit's rule licon.15 (npc encloses each poly licon by 0.1 um);
`make test` checks it on the drawn core with layout/npc_enclosure.py, which fails on any violation.

The three conversions take 128 decisions at trim code 16 (one code of 128 is 5.5 C):

| Corner | Code of 128 | Density error | Lowest output | Wrong decisions | Supply current |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 56 | 0.0051 | 0.432 V | 0 of 125 judged | 79.0 uA |
| ss_cold, 1.62 V, -40 C | 44 | 0.0060 | 0.339 V | 0 of 124 judged | 56.6 uA |
| ff_hot, 1.98 V, 105 C | 70 | 0.0023 | 0.491 V | 0 of 125 judged | 113.7 uA |

Over 1.62 to 1.98 V QR1's current changed by 0.028 to 0.080 % in the nine supply cases (design review
D4 asks for under 0.5 %). Over the 72 accuracy runs the model took these integrator figures from the
closed-loop packet runs of each sample, and in between them linearly in temperature:

| Figure | -40 C | 105 C |
|---|---|---|
| Gain, with the memory of the previous packet | 0.9970 to 1.0004 | 0.9983 to 0.9988 |
| Residue a cycle on vintp - vintn | -457 to +159 uV | -116 to +125 uV |
| Largest miss of the fit over a run's cycles | 84 uV | 20 uV |

The comparator's offset, from its own block run, was -9.4 to +9.0 mV over the 72 samples. The trim
codes chosen at 30 C were 12 to 20 at tt, 16 to 23 at ss_cold and 9 to 16 at ff_hot.

The datasheet's plots were made by `make plots` from the folders of this run: the trimmed error of
all 72 accuracy runs (doc/accuracy_trimmed.png, model), the wake-up at tt (doc/wakeup.png, extracted
core) and the PTAT loop's gain and phase at tt (doc/ptat_loop.png, extracted core).

Outside CI, on the same circuits: the crossings (doc/crossings.rst, schematic, commit 4255a2c) met every
limited row, with ota_pm down to 62.1 deg at ss with 1.98 V; the supply bench over eight mismatch
samples at ss_cold and ff_hot, -40 C (`make supply-mismatch`, commit 4255a2c) gave 0.022 to 0.218 C;
`make packets` at ss_cold (commit 020822d, before the common-mode feedback of 0fb9795) put the differential alpha*Cv packet 1.0e-3 to 1.2e-3 short,
against the plan's goal of 1e-4 (design review R3, doc/notes/packet_settle_differential.md).

### CPU time

The runs of the spec and faults checks of CI's run of 17c6a02 add up to 347 core-minutes, each counted as
the span of the files in its run folder, eight runs at a time on 8 cores (spec check 2,498 s and faults
check 982 s of wall time):

| Runs | Count | Core-minutes |
|---|---|---|
| accuracy (model with its transistor runs) | 72 | 165.9 |
| conversions of the whole channel | 3 | 75.2 |
| supply | 9 | 40.1 |
| agreement | 1 | 27.5 |
| integrator, ota_loop, powerdown, phases, wakeup, startup, ptat_loop | 21 | 16.0 |
| logic, reset, flow | 3 | 3.1 |
| faults (alpha slip conversion, alpha slip through the model, Miller cap, logic) | 8 | 19.1 |
| total | 117 | 346.7 |

This is above the 230 core-minutes aimed at, and a machine of 2 cores would need about 175 minutes for
these runs alone, against CI's limit of 120. The single-ended tree's run of 56b6ab8, counted from its
record without its supply and short benches, used about 310 in its spec check; the same part of this
run is 272, the accuracy runs having fallen from 224 to 166 core-minutes. The aim stays open on
signoff/pending.
The history of CI's run times is in doc/notes/ci_time_limit.md.

### Planted faults

Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug, applied by
`signoff run` to a copy of the project. All five were caught in CI's run of 17c6a02. The alpha slip is
planted in tdt_frontend_half, which both halves of the front end place, so alpha falls from 10 to 9
(design review D1).

| Fault | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| alpha_slip | alpha*Cv drawn one Cv short (alpha 9) | row conversion_typical | density error 0.0261 |
| alpha_slip_model | the same patch, through `make accuracy` | the production trim script refuses the typical part | reads 11.0 C at 30 C, needs trim 55.9 |
| core_miller_cap | the PTAT loop's Miller cap sized and drawn 6 x 6 um (0.09 pF) in place of 25 x 25 um (1.25 pF) | row ptat_loop_pm | -10.9 deg at ff_hot (-5.1 to -10.9 deg) |
| core_pair_drains | the lvt pair's drains swapped in layout/tdt_core.py | LVS of signoff/tdt_core.toml | devices wired differently |
| logic_done_partial | done raised one edge before the count is whole | row logic_bench | 157 failures |

## Reading and trim

A conversion counts the comparator's ones over 1,023 decisions. The reading is

    T = 703.74 C * code / 1023 - 277.9205 C

where A and B (trim/reading.toml) give the least worst error of the typical model (tt, no mismatch,
trim code 16) over -40 to 105 C, and B holds half a code. Trim scales alpha in steps of 0.288 % of
alpha*Cv around code 16, which moves the reading by about 0.5 C a code over -8.0 to +7.5 C. The
production trim takes one conversion at a known 30 C:

1. Hold the part at 30 C, set trim[4:0] to 16, raise en and wait at least 18 clock cycles.
2. Pulse start and read code when done rises.
3. Run `python3 trim/tdt_trim.py CODE 16`. It prints the trim code that brings the reading to
   29.702 C, the typical part's reading at 30 C, or refuses a code outside the trim span.
4. Program trim[4:0] with that code.

The datasheet (doc/datasheet.md) gives the pins, the timing of en, start and done, and the plots.

## Commands

| Command | What it runs |
|---|---|
| `make conversion` | one typical conversion of the whole channel on transistors (tt, 1.8 V, 27 C, trim 16), with the logic in d_cosim |
| `make test` | the project's own tests (measurement scripts, model, trim script, logic sequences and the drawn core's npc rule); `.ci/run` calls it after `signoff run` |
| `make all` | the control's and the model's simulations in Icarus, and the drawn core's GDS |
| `make gds`, `make layout-png` | the core's layout from layout/tdt_core.py, and its picture in doc/ |
| `make model` | the real-number model with the control |
| `make accuracy` | the typical part's accuracy (tt, no mismatch) and the reading constants fitted to it |
| `make accuracy-samples` | every corner with its 24 mismatch samples, three runs at a time |
| `make agreement` | the model with its block runs against the transistor channel's 128 decisions at tt, 27 C (about 20 minutes) |
| `make integrator-mismatch` | the integrator bench over 5 fixed-seed mismatch samples at each corner, outside CI |
| `make supply-mismatch` | the supply bench at ss_cold and ff_hot, -40 C, over 8 fixed-seed mismatch samples each, outside CI |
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
| `spice/` | one subcircuit a file, except that `tdt_core.spice` also holds the core's op-amp and start-up and `tdt_frontend.spice` the half that the front end places twice |
| `rtl/` | `tdt_ctrl.sv`, the conversion control and counter |
| `model/` | the real-number model of the analog top |
| `flow/` | the control's OpenROAD flow: its configuration, constraints and the script that reads its figures |
| `layout/` | the klayout.db script of the drawn core and the script of its picture |
| `trim/` | the production trim script and the reading constants |
| `benches/` | ngspice decks, command benches and the scripts that turn their output into figures |
| `crossings/` | the configuration of the corner crossings, which CI does not run |
| `mismatch/` | configurations that run a bench over fixed-seed mismatch samples, outside CI |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, the model, the trim script and the logic sequences |
| `doc/` | the datasheet, the design review, the crossings, notes on design failures, the plots and the script that makes them |
