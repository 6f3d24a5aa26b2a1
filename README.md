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

CI's run of record is `.ci/run` on a clean clone of commit 56b6ab8 (the single-ended readout), started
on 2026-12-26 at 12:54 UTC on 8 cores with nothing else running. It ended with exit code 0 after 77
minutes, on the lines `SIGNOFF PASS tdt_core` and `SIGNOFF OPEN tokdietherm` (supply_shift pending).
By the bench times in its record the spec check used about 310 core-minutes (accuracy 224, conversions
62, agreement 21, logic and flow 3) without the supply runs and short benches, and the faults check
about 15. Rows that name another run give figures of the differential readout (see Runs below).
Nothing of tokdietherm is signed off yet.

| Row | Specification's limit | Worst figure | At | Source | Run | Status |
|---|---|---|---|---|---|---|
| accuracy_trimmed | within 3.0 C | 1.77 C (tt 1.57, ss_cold 1.77, ff_hot 1.53) | ss_cold sample 3 | model, 72 runs | CI 56b6ab8 | met |
| accuracy_trimmed_stretch | within 2.0 C | 1.77 C | ss_cold sample 3 | model, 72 runs | CI 56b6ab8 | met (stretch) |
| accuracy_untrimmed | reported | 0.70 to 3.90 C (worst tt 3.16, ss_cold 3.90, ff_hot 2.85) | ss_cold | model, 72 runs | CI 56b6ab8 | reported |
| wakeup | at most 10 us | 2.70 us (tt 1.86, ff_hot 1.44) | ss_cold | extracted core | CI 56b6ab8 | met (stretch 3 us met) |
| startup_idle | at most 0.1 uA | 1.1e-5 uA | ff_hot | extracted core | CI 56b6ab8 | met |
| startup_ramp | at most 10 us | 1.18 us | tt | extracted core | CI 56b6ab8 | met |
| ptat_loop_pm | at least 60 deg | 103.9 deg (up to 111.3 at ss_cold) | ff_hot | extracted core | CI 56b6ab8 | met |
| ota_pm | at least 60 deg | 102.4 deg (single-ended OTA) | tt | extracted core | CI 56b6ab8 | met |
| active_current | at most 100 uA | 77.6 uA | tt | extracted core in the whole channel | conversion 020822d | met |
| powerdown_current | at most 0.5 uA | 0.015 uA | ff_hot | extracted core in the whole channel | CI 56b6ab8 | met |
| supply_shift | at most 0.3 C | 0.137 C (0.002 to 0.137 C over nine cases) | ss_cold, -40 C | extracted core | supply 7418ed4 | met |
| conversion_typical | density error at most 0.016 | 0.0051 | tt | extracted core in the whole channel | conversion 020822d | met |
| conversion_corners | density error at most 0.016 | 0.0059 (tt 0.0051, ff_hot 0.0023) | ss_cold | extracted core in the whole channel | conversion 020822d | met |
| model_agreement | density delta at most 0.016 | 0 (56 of 128 ones on both sides) | tt, 27 C | model against extracted core in the whole channel | agreement 2de128a | met |
| logic_bench | 0 failures | 0 failures in 82,539 checks over 56 conversions | - | RTL around the model | CI 56b6ab8 | met |
| logic_reset | 0 unknown outputs | 0 | - | RTL | CI 56b6ab8 | met |
| flow_violations | 0 | 0 (routing DRC, antennas, unrouted nets, placement, slew and capacitance) | - | routed logic | CI 56b6ab8 | met |
| flow_setup_slack | at least 0 ns | 17.03 ns (fast corner 19.06 ns) | slow, ss_n40C_1v60 | routed logic, 5 % derate | CI 56b6ab8 | met |
| flow_hold_slack | at least 0 ns | 0.109 ns (slow corner 0.603 ns) | fast, ff_n40C_1v95 | routed logic, 5 % derate | CI 56b6ab8 | met |

The project's own rows:

| Row | Limit | Worst figure | Source | Run | Status |
|---|---|---|---|---|---|
| conversion_select_hold | select changes in phi2, 0 | 0 | extracted core in the whole channel | CI 56b6ab8 | met |
| conversion_lowest_output | either output at least 0.29 V from run to done | 0.334 V at ss_cold (tt 0.430 V) | extracted core in the whole channel | conversion 020822d | met |
| conversion_wrong_decisions | decisions against the sign of vintp - vintn, 0 | 0 at tt and ff_hot (ss_cold not recorded) | extracted core in the whole channel | conversion 020822d | met at tt and ff_hot |
| ota_cm_settle | output common mode within 10 mV of vcm 16 us after en | -3.8 mV at ss_cold (tt 1.2, ff_hot 3.2 mV) | extracted core | ota_loop 984296f | met |
| integrator_common_mode_swing | common mode within 10 mV of vcm at the widest state | no run of the present OTA recorded | schematic | - | not yet run |
| wakeup_ptat_value | core current against dVbe/R, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | CI 56b6ab8 | met |
| startup_ptat_value | the same after a supply ramp | 1.011 to 1.015 | extracted core | CI 56b6ab8 | met |
| ptat_loop_tail_headroom | lvt tail Vsd at least 100 mV | 258 mV at ss_cold | extracted core | CI 56b6ab8 | met |
| phases_strobe_hold | phi2e closed at least 30 ns after the strobe | 41.0 ns at ss_cold | schematic | CI 56b6ab8 | met |
| core_ptat_value (signoff/tdt_core.toml) | dVbe across R against kT/q ln 8, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | CI 56b6ab8 | met |

### Runs

| Run | What ran | Date and machine |
|---|---|---|
| CI 56b6ab8 | `.ci/run` on a clean clone of commit 56b6ab8, with the single-ended readout (front end, OTA, integrator and comparator of that tree) | 2026-12-26, 12:54 to 14:11 UTC, 8 cores, nothing else running |
| conversion 020822d | the conversion bench at tt, ss_cold and ff_hot with the OTA of commit 020822d, before the CMFB change of 0fb9795 | 2026-12-26, 8 cores shared with other runs |
| supply 7418ed4 | the supply bench (17 us at each supply) on the tree of commit 7418ed4, OTA of 0fb9795, nine cases (doc/notes/supply_bench_length.md) | 2026-12-26, 8 cores shared with other runs |
| agreement 2de128a | the agreement bench at tt on the tree of commit 2de128a (doc/notes/agreement_bench.md) | 2026-12-26, 8 cores shared with other runs |
| ota_loop 984296f | ota_loop at the three corners with the sense-pair CMFB of commit 984296f, which 0fb9795 replaced (doc/notes/ota_common_mode_error.md) | 2026-12-26, 8 cores |

Each figure says where it comes from:

- **extracted core**: tdt_core simulated from its drawn layout (capacitance-only extraction), with
  the other blocks as schematics. Every bench that instantiates tdt_core runs it this way.
- **schematic**: every block from its SPICE netlist.
- **model**: the real-number SystemVerilog model with rtl/tdt_ctrl.sv. Each run takes Vbe and dVbe
  against temperature from a readout sweep of its own sample (core and front end), and alpha at every
  trim code and the integrator's gain, memory and residue from closed-loop packet runs of the same
  sample's whole channel (extracted core, front end, integrator and comparator) at -40 and 105 C. The
  comparator's offset comes from a short block run (benches/block_runs.py). The accuracy rows of CI's
  run of 56b6ab8 still took the integrator's figures from a stand-in block run (design review M3).
- **RTL** and **routed logic**: tdt_ctrl in Icarus, and after the kit's OpenROAD flow for sky130hd.

The drawn core passed DRC (KLayout and Magic), LVS (83 devices and 10 ports) and extraction
(773 fF of wiring) in signoff/tdt_core.toml of CI's run of 56b6ab8. Its area is 13,409 um², and the
layout is in doc/tdt_core_layout.png. In the same run the control synthesised to 139 cells and routed
in 2,266 um² at 51 % utilisation.

The conversions of the run conversion 020822d took 128 decisions at trim code 16 with the extracted
core in the whole channel. One code of 128 is 5.5 C.

| Corner | Code of 128 | Density error | Lowest output | Wrong decisions | Supply current |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 56 | 0.0051 | 0.430 V | 0 | 77.6 uA |
| ss_cold, 1.62 V, -40 C | 44 | 0.0059 | 0.334 V | not recorded | not recorded |
| ff_hot, 1.98 V, 105 C | 70 | 0.0023 | not recorded | 0 | 113.7 uA |

The single-ended readout of CI's run of 56b6ab8 counted 56, 43 and 70 with density errors of 0.0051,
0.0019 and 0.0023, and drew 55.2 uA at tt.

The model's integrator figures for the typical part come from `make accuracy` on the tree of commit
335fade (2026-12-26, 8 cores shared with other runs, tt, no mismatch). The comparator's offset in the
same run was -0.037 mV (doc/notes/model_block_runs.md).

| Figure | -40 C | 105 C |
|---|---|---|
| Gain (with the memory of the previous packet) | 0.99852 | 0.99881 |
| Residue a cycle on vintp - vintn | -56.6 uV | +5.5 uV |
| Reset level | 0.20 mV | 0.18 mV |

`make packets` at ss_cold, recorded with commit 020822d, runs the schematic front end and integrator
on the extracted core. The differential alpha*Cv packet fell 1.16e-3 (-40 C) and 1.00e-3 (30 C) short
of its ideal charge, and the Cv packet 3.4e-4 and 1.7e-4. The change of 1.5e-4 over temperature is
about 0.03 C that trim at 30 C can't remove. The plan's goal of 1e-4 is not met (design review R3,
doc/notes/packet_settle_differential.md).

The datasheet's plots were made by `make plots` from the folders of CI's run of 56b6ab8: trimmed error
against temperature of all 72 accuracy runs (doc/accuracy_trimmed.png, model), the wake-up at tt
(doc/wakeup.png, extracted core) and the PTAT loop's gain and phase at tt (doc/ptat_loop.png,
extracted core).

### Planted faults

Each is a patch in tests/faults/ whose first lines say that it is a deliberate test bug, applied by
`signoff run` to a copy of the project. All five were caught in CI's run of 56b6ab8. The alpha slip
is now planted in tdt_frontend_half, which both halves of the front end place, so alpha falls from 10
to 9 as it did in the single-ended front end (design review D1).

| Fault | Slip | Caught by | Figure under the fault, CI 56b6ab8 |
|---|---|---|---|
| alpha_slip | alpha*Cv drawn one Cv short (alpha 9) | row conversion_typical | density error 0.0262 |
| alpha_slip_model | the same patch, through `make accuracy` | the production trim script refuses the typical part | reads 11.2 C at 30 C, needs trim 55.6 |
| core_miller_cap | the PTAT loop's Miller cap sized and drawn 6 x 6 um (0.09 pF) in place of 25 x 25 um (1.25 pF) | row ptat_loop_pm | -10.9 deg at ff_hot (-5.1 to -10.9 deg) |
| core_pair_drains | the lvt pair's drains swapped in layout/tdt_core.py | LVS of signoff/tdt_core.toml | devices wired differently |
| logic_done_partial | done raised one edge before the count is whole | row logic_bench | 157 failures |

The check times of that run and the history of CI's run times are in doc/notes/ci_time_limit.md.

## Reading and trim

A conversion counts the comparator's ones over 1,023 decisions. The reading is

    T = 703.81 C * code / 1023 - 277.9543 C

where A and B (trim/reading.toml) give the least worst error of the typical model (tt, no mismatch,
trim code 16) over -40 to 105 C, and B holds half a code. Trim scales alpha in steps of 0.288 % of
alpha*Cv around code 16, which moves the reading by about 0.5 C a code over -8.0 to +7.5 C. The
production trim takes one conversion at a known 30 C:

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
