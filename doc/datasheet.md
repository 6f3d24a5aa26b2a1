# tokdietherm: die-temperature sensor macro, SKY130

tokdietherm converts the junction temperature of the die it sits on to a 10-bit code, for the
digital diagnostics of a chip. One conversion takes 1,024 cycles of a 1 MHz clock (about 1 ms).
After a one-point trim at 30 C the reading is within 3 C from -40 to 105 C (the specification's
limit). The single-ended readout that preceded this one reached 1.77 C in the model runs of CI's run
of commit 56b6ab8, and the differential readout's 72 runs come with CI's next run. With en low the
whole macro is powered down.

## How it works

A closed-loop dVbe core (tdt_core) forces the difference of the base-emitter voltages of two pnp
branches at 1:8 emitter area across a res_high_po resistor. Its cascoded PMOS mirror biases a
separate readout pair (QR1, QR8) in the front end and the integrator's OTA.

The readout is fully differential. The front end has two halves, each with its own Cv, alpha*Cv and
trim array. Both are placed from one subcircuit, so they are built alike. Each clock cycle the select
latch, open only in phi1, picks one packet for both halves:

- A Cv packet takes the P half's Cv from vss to QR1's emitter and the N half's from QR1's emitter to
  vss, which puts -Vbe onto the integrator.
- An alpha*Cv packet takes the P half's alpha*Cv from QR1's emitter to QR8's and the N half's the
  other way, which puts +alpha*dVbe onto the integrator.

The cap that is not selected holds its phase-1 level, so every packet is a differential charge and
its common mode is only the mismatch of the halves. The summing nodes vgp and vgn are the top plates
of the two halves' caps and the OTA's inputs. The integrator has a Cint on each side (vgp to vintp, vgn
to vintn) and stores the OTA's offset by correlated double sampling in phi1e, where each output is
tied to its own input. A continuous-time common-mode feedback holds the outputs' common mode at vcm,
a vdd/3 divider, and works with the phases standing still, so the common mode is set before the
first cycle. Switch charge and the strobe's kick, which follow vdd, arrive as common mode.

A StrongARM comparator compares vintp with vintn at the end of each cycle. Its decision bs is 1 when
vintp > vintn, and it selects Cv for the next cycle, which lowers vintp - vintn. The control counts
the ones over 1,023 decisions, after one cycle that resets the integrator. The density of ones is

    mu = alpha*dVbe / (Vbe + alpha*dVbe)

which is proportional to absolute temperature to within the curvature of Vbe. alpha is 10 at trim
code 16, and the five trim bits add or take away units of 0.288 % of alpha*Cv in both halves alike.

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

The analog blocks and their ports:

| Block | Ports | Contents |
|---|---|---|
| tdt_core | vdd vdd_start vss en amp_out pgate kick iro1 iro8 iota | dVbe core, op-amp and start-up, drawn |
| tdt_frontend | vdd vss iro1 iro8 trim0..trim4 bs phi1 phi1b phi2 phi2b vgp vgn | readout pair, select latch, two halves (tdt_frontend_half) of Cv 0.25 pF and alpha*Cv 2.5 pF at code 16 |
| tdt_integrator | vdd vss en iota vgp vgn ota_outp ota_outn vintp vintn vcm cmfb_out cmfb_in phi1e phi1eb phi2e phi2eb rst_int | tdt_ota, Cint of 1.5 pF and CDS on each side, reset switches, the vcm divider |
| tdt_ota | vdd vss en ibias inp inn outp outn vcm cmfb_out cmfb_in | fully differential folded cascode with continuous-time CMFB |
| tdt_comparator | vdd vss en strobe inp inn rst bs | StrongARM latch with SR output latch, inp on vintp and inn on vintn |
| tdt_phases | vdd vss en clk run phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb strobe | non-overlapping phases and the strobe |
| tdt_analog | vdd vss en clk run rst_int trim0..trim4 bs | the analog top |

tdt_analog ties vdd_start to vdd and joins amp_out, pgate and kick for the core, and it joins
ota_outp to vintp, ota_outn to vintn and cmfb_out to cmfb_in. These pairs are pins so that the loop benches can open each loop between them.
vcm is a pin of tdt_integrator for the benches only.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, analog blocks and logic |
| vss | ground | |
| clk | input | conversion clock, 1 MHz. The phases of each cycle are made from it on chip |
| rst_n | input, active low | asynchronous reset of the control. code goes to 0, done and the conversion clear |
| en | input | high: the macro is biased and may convert. low: every analog block is off (0.5 uA at most) and run, rst_int and done clear at once; code keeps the last complete result |
| start | input | a rising edge asks for one conversion. Any width is caught (50 ns pulses are tested); it may come from another clock domain |
| trim[4:0] | input, static | trim code from the production trim, 16 before trim. Hold it steady during a conversion |
| code[9:0] | output | ones counted over 1,023 decisions, 0 to 1,023. Valid while done is high |
| done | output | high when a whole conversion has completed; falls when start rises again, en falls or rst_n is low |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Junction temperature | -40 to 105 C |
| Clock | 1 MHz |
| Process corners simulated | tt at 1.8 V and 27 C; ss with high resistors and caps at 1.62 V and -40 C (ss_cold); ff with low resistors and caps at 1.98 V and 105 C (ff_hot); crossings of these in doc/crossings.rst |

## Reading

    T = A * code / 1023 + B,   A = 703.81 C,   B = -277.9543 C

A and B give the least worst error of the typical model (tt, no mismatch, trim code 16) over -40
to 105 C, and B holds half a code, since the count lies 0 to 1 code above 1023 * mu. They are
kept in trim/reading.toml, and `make accuracy` fits them again from the accuracy bench's transistor
runs of the typical part. One code is 0.69 C. The reading's own rounding is part of every error figure below.

## Production trim

The trim scales alpha in steps of 0.288 % of alpha*Cv around code 16, which moves the reading by
about 0.5 C a code, over -8.0 to +7.5 C. One conversion at a known temperature sets it:

1. Hold the part at 30 C. Set trim[4:0] to 16, raise en and wait at least 18 clock cycles.
2. Pulse start and read code[9:0] when done rises.
3. Run `python3 trim/tdt_trim.py CODE 16`. It prints the trim code that brings this part's
   reading at 30 C to 29.703 C, the typical part's reading there. It refuses, with an
   error and a non-zero exit, a code that is not a whole number from 0 to 1,023 and a part
   that would need a trim code outside 0 to 31.
4. Program trim[4:0] with that code. The part is then read with A and B above.

A part that started from another trim code gives that code as the second argument.

## Timing

| Event | Timing |
|---|---|
| en rises | the bias settles within 2.7 us (extracted core, every corner), and row ota_cm_settle holds the integrator's output common mode within 10 mV of vcm 16 us after en. The control sees en after two clock edges and then counts 16 cycles (SETTLE) before any conversion may begin |
| start rises | caught at once by a flop clocked by start, passed through two flops to clk. The conversion begins 2 to 3 rising clock edges later, or at the end of SETTLE if that comes later |
| conversion | run is high for 1,024 cycles: the first resets the integrator (rst_int), the other 1,023 each give one decision |
| end of conversion | code loads and done rises at the same clock edge, within 20 ns of it at the slow corner (the flow's bound for the host) |
| start during a conversion | ignored, whether held high or repeated: no second conversion is queued |
| start after done | done falls within 1 ns, and a new conversion begins 2 to 3 edges later |
| en falls | run, rst_int and done clear at once, the analog powers down and code keeps the last complete result. After en rises again, SETTLE starts over |

The host reads code after done rises and before it asks for the next conversion.

## Results

The figures below will all come from CI's run of the finished tree. Until then each row names the
run that gave its figure. CI's run of commit 56b6ab8 covered every row with the single-ended readout
that preceded this one, and the rows that name another run give figures of the differential readout
from runs of their own. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot
(1.98 V, 105 C), with 24 fixed-seed mismatch samples at each where a row asks for them.

Each figure says where it comes from:

- **extracted core**: tdt_core simulated from its drawn layout (capacitance-only extraction), with
  the other blocks as schematics.
- **schematic**: every block from its SPICE netlist.
- **model**: the real-number model with the control's RTL, fed from transistor runs of each sample.
- **RTL** and **routed logic**: the control in Icarus and after the kit's OpenROAD flow.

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

Rows of the design's own:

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

The runs:

| Run | What ran | Date and machine |
|---|---|---|
| CI 56b6ab8 | `.ci/run` on a clean clone of commit 56b6ab8, with the single-ended readout (front end, OTA, integrator and comparator of that tree) | 2026-12-26, 12:54 to 14:11 UTC, 8 cores, nothing else running |
| conversion 020822d | the conversion bench at tt, ss_cold and ff_hot with the OTA of commit 020822d, before the CMFB change of 0fb9795 | 2026-12-26, 8 cores shared with other runs |
| supply 7418ed4 | the supply bench (17 us at each supply) on the tree of commit 7418ed4, OTA of 0fb9795, nine cases (doc/notes/supply_bench_length.md) | 2026-12-26, 8 cores shared with other runs |
| agreement 2de128a | the agreement bench at tt on the tree of commit 2de128a (doc/notes/agreement_bench.md) | 2026-12-26, 8 cores shared with other runs |
| ota_loop 984296f | ota_loop at the three corners with the sense-pair CMFB of commit 984296f, which 0fb9795 replaced (doc/notes/ota_common_mode_error.md) | 2026-12-26, 8 cores |

Typical figures of the differential readout: 77.6 uA at tt and 113.7 uA at ff_hot while converting
(run conversion 020822d), and a change of QR1's current of 0.028 to 0.080 % over 1.62 to 1.98 V
(run supply 7418ed4). With en low the single-ended channel drew 0.015 uA or less, and the core's dVbe
across R lay within 1.1 to 1.5 % of kT/q ln 8 (CI's run of 56b6ab8). The typical part (tt, no
mismatch) of the differential readout reads within 0.66 C over -40 to 105 C before trim (`make
accuracy` on the tree of commit 335fade, 2026-12-26, 8 cores shared with other runs).

## Plots

Trimmed error against temperature, every mismatch sample at every corner (model fed from
transistor block runs, CI's run of commit 56b6ab8 with the single-ended readout):

![trimmed error](accuracy_trimmed.png)

Wake-up from en at tt, 27 C (extracted core, CI's run of commit 56b6ab8):

![wake-up](wakeup.png)

Gain and phase of the PTAT loop at tt, 27 C (extracted core, CI's run of commit 56b6ab8):

![PTAT loop](ptat_loop.png)

The drawn core, tdt_core (layout/tdt_core.py, picture by layout/tdt_core_png.py):

![tdt_core layout](tdt_core_layout.png)

The plots are made by `make plots` (doc/plot_figures.py) from the run folders of `signoff run`.

## What is drawn and what is simulated

- tdt_core is drawn (13,409 um²), passes DRC in KLayout and Magic and LVS, and is simulated from
  its capacitance-only extraction in every bench that instantiates it. The front end, integrator,
  comparator and phases are simulated as schematics with wire-load estimates, and are not drawn.
  The control is synthesised, placed and routed on its own through the kit's OpenROAD flow for
  sky130hd; it is not joined to the analog in a layout.
- The accuracy figures come from the real-number model with the control's own RTL. Each of the
  72 runs (24 mismatch samples at each of three corners) takes Vbe and dVbe from a readout sweep of
  its own sample, and alpha at every trim code and the integrator's gain, residue and reset level
  from closed-loop packet runs of that sample's whole channel at -40 and 105 C. The model takes the
  integrator's figures linearly in temperature between those two runs, and the comparator's offset
  from a short block run (design review M3, closed). The model agrees with the transistor channel's
  128 decisions at tt and 27 C (row model_agreement). The accuracy figures in the table above are
  those of the single-ended channel, whose model still took its integrator figures from a stand-in
  block run.
- supply_shift is met. The reading moves by at most 0.137 C over 1.62 to 1.98 V (ss_cold, -40 C),
  against the specification's 0.3 C (run supply 7418ed4). With eight fixed-seed mismatch samples at
  ss_cold and at ff_hot, -40 C, the supply bench of commit 53a02e7 (2026-12-26, 8 cores shared with
  other runs) gave at most 0.101 C, on the OTA before the CMFB change of 0fb9795
  (doc/notes/supply_shift.md).
