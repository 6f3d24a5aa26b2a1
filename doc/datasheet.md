# tokdietherm: die-temperature sensor macro, SKY130

tokdietherm converts the junction temperature of the die it sits on to a 10-bit code, for the
digital diagnostics of a chip. One conversion takes 1,024 cycles of a 1 MHz clock (about 1 ms).
After a one-point trim at 30 C the reading is within 3 C from -40 to 105 C (the specification's
limit; this design reaches 1.77 C in the model runs below). With en low the whole macro is
powered down.

## How it works

A closed-loop dVbe core (tdt_core) forces the difference of the base-emitter voltages of two pnp
branches at 1:8 emitter area across a res_high_po resistor. Its cascoded PMOS mirror biases a
separate readout pair (QR1, QR8) in the front end and the integrator's OTA. Each clock cycle the
switched-capacitor front end puts either -Vbe (on Cv) or +alpha*dVbe (on alpha*Cv) onto the
integrator, which stores its OTA's offset by correlated double sampling. A StrongARM comparator
decides the sign of the integrator's output at the end of each cycle, and that decision (bs)
selects the next packet. The control counts the ones over 1,023 decisions, after one cycle that
resets the integrator. The density of ones is

    mu = alpha*dVbe / (Vbe + alpha*dVbe)

which is proportional to absolute temperature to within the curvature of Vbe. alpha is 10 at trim
code 16; the five trim bits add or take away units of 0.288 % of alpha*Cv.

```
 en ───────────┬───────────────────────────────────────────────┐
               v                                               v
 ┌ tdt_core ──────────────────────┐ iro1, iro8 ┌ tdt_frontend ────────────────┐
 │ Q1 x1, Q2 x8, R (res_high_po)  ├───────────>│ QR1 x1, QR8 x8 readout pair  │
 │ cascoded PMOS mirror           │            │ Cv, alpha*Cv, 5-bit trim     ├─┐ vg
 │ op-amp, start-up               │            │ select latch (open in phi1)  │ │
 └──────────────┬─────────────────┘            └──^────────^───────^──────────┘ │
                │ iota                         trim[4:0]  phases   bs           v
                │                   ┌ tdt_integrator ───────────────────────────────┐
                └──────────────────>│ folded-cascode OTA, Cint, CDS                 ├─ vint
 rst_int ──────────────────────────>│ reset switch, vcm and vth dividers            ├─ vth
                                    └───────────────────────────────────────────────┘
 clk, run ──> tdt_phases ──> phi1, phi2 and their early copies, strobe
 tdt_comparator (StrongARM, SR latch): vint against vth ──> bs
 tdt_ctrl (logic): clk rst_n en start bs ──> run rst_int code[9:0] done
```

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

    T = A * code / 1023 + B,   A = 705.04 C,   B = -276.9293 C

A and B give the least worst error of the typical model (tt, no mismatch, trim code 16) over -40
to 105 C, and B holds half a code, since the count lies 0 to 1 code above 1023 * mu. They are
kept in trim/reading.toml, and `make accuracy` fits them again from the accuracy bench's block
runs. One code is 0.69 C. The reading's own rounding is part of every error figure below.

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
| en rises | the bias settles within 2.7 us (extracted core, every corner). The control sees en after two clock edges and then counts 16 cycles (SETTLE) before any conversion may begin |
| start rises | caught at once by a flop clocked by start, passed through two flops to clk. The conversion begins 2 to 3 rising clock edges later, or at the end of SETTLE if that comes later |
| conversion | run is high for 1,024 cycles: the first resets the integrator (rst_int), the other 1,023 each give one decision |
| end of conversion | code loads and done rises at the same clock edge, within 20 ns of it at the slow corner (the flow's bound for the host) |
| start during a conversion | ignored, whether held high or repeated: no second conversion is queued |
| start after done | done falls within 1 ns, and a new conversion begins 2 to 3 edges later |
| en falls | run, rst_int and done clear at once, the analog powers down and code keeps the last complete result. After en rises again, SETTLE starts over |

The host reads code after done rises and before it asks for the next conversion.

## Results

Every figure below comes from one run, CI's run of `.ci/run` on a clean clone of commit 56b6ab8 on
2026-12-26 (`signoff run` on signoff/tokdietherm.toml and signoff/tdt_core.toml), named "CI's run"
below. Each says where it comes from: **extracted core** is tdt_core simulated from its drawn layout
(capacitance-only extraction) with the other blocks as schematics; **schematic** is every block from
its SPICE netlist; **model** is the real-number model with the control's RTL, fed from transistor
block runs of each sample; **RTL** and **routed logic** are the control in Icarus and after the
kit's OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C) and ff_hot
(1.98 V, 105 C), with 24 fixed-seed mismatch samples at each where a row asks for them.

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

Rows of the design's own, in the same run:

| Row | Limit | Worst figure | Source | Status |
|---|---|---|---|---|
| conversion_select_hold | select changes in phi2, 0 | 0 | extracted core in the whole channel | met |
| wakeup_ptat_value | core current against dVbe/R, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | met |
| startup_ptat_value | the same after a supply ramp | 1.011 to 1.015 | extracted core | met |
| ptat_loop_tail_headroom | lvt tail Vsd at least 100 mV | 258 mV at ss_cold | extracted core | met |
| phases_strobe_hold | phi2e closed at least 30 ns after the strobe | 41.0 ns at ss_cold | schematic | met |
| core_ptat_value (signoff/tdt_core.toml) | dVbe across R against kT/q ln 8, 0.95 to 1.05 | 1.011 to 1.015 | extracted core | met |

Typical figures from the same run: supply current 55.2 uA at tt while converting (39.1 uA at
ss_cold, 80.8 uA at ff_hot), 0.015 uA or less with en low; the core's dVbe across R within 1.1 to
1.5 % of kT/q ln 8; a typical part (tt, no mismatch, in a run of the accuracy bench outside CI)
reads within 0.66 C over -40 to 105 C before trim.

## Plots

Trimmed error against temperature, every mismatch sample at every corner (model fed from
transistor block runs, CI's run of commit 56b6ab8):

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
  72 runs (24 mismatch samples at each of three corners) takes Vbe, dVbe and alpha at every trim
  code from a transistor run of that sample, and the integrator's gain, residue and reset level
  and the comparator's offset from short block runs of that sample. The model holds the
  integrator's residue at the corner's own value over the whole temperature range, and the
  integrator's block run uses a copy of the front end's caps and switches with a stand-in bias
  (design review M3). The model
  agrees with the transistor channel's 128 decisions at tt and 27 C (row model_agreement).
- supply_shift is not met: the reading moves by up to 0.40 C over 1.62 to 1.98 V, against the
  specification's 0.3 C (doc/notes/supply_shift.md).
