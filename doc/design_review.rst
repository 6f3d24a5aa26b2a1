Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it at the
worst corner with real loads. A second reading of the plan added four cases (S1 to S4), the
corner crossings and the accuracy runs three (C1 to C3), and the model's block runs and the logic's
flow three more (M1 to M3). The plan's Revision 2, which made the readout fully differential, was
reviewed in the same way before its circuits were drawn and gave four cases (D1 to D4). Each finding
below was fixed in the plan or in the design, and none eased a limit. The last column says which
test or run covers the case now, and which part of that coverage is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The strobe came before phi2 ended while bs gated the front end directly, so a fresh
       decision moved the other cap's plate and an uncounted packet reached Cint. The ideal
       density at 27 C fell from 0.431 to 0.283.
     - blocker
     - The front end takes bs through a select latch that is open only in phi1. At the end of
       phase 2 the strobe fires while phi2e still holds Cint in feedback, phi2e opens 34 to 37 ns
       after the strobe, and phi2 (the bottom plates) opens after phi2e. The integrator has no
       summing switch, so its feedback switches are the ones that open first.
     - Row ``conversion_select_hold`` (select changes inside phi2, 0 at every corner) and the
       density rows ``conversion_typical`` and ``conversion_corners``. Both run now.
   * - R2
     - The kit gives Vbe of 0.81 V at -40 C, not 0.78 V, which left the lvt pair's tail 70 mV
       at ss_cold and 1.62 V. A starved tail lets the op-amp offset follow vdd.
     - serious
     - The lvt pair sits in weak inversion in its own n-well, tied to its source, over one
       unstacked tail device.
     - Row ``ptat_loop_tail_headroom`` (tail Vsd at least 100 mV at every corner) and the
       supply row at -40 C. Both run now.
   * - R3
     - The 4 pF packet settled through a 7.2 kOhm emitter and two 10 kOhm switches, leaving
       1.2 % at ss_cold and -40 C but 0.09 % at 30 C. Trim at 30 C can't remove the difference.
     - serious
     - Smaller caps (Cv 0.25 pF, alpha*Cv 2.5 pF) and switches sized so that every packet's time
       constant is at most 50 ns at ss_cold.
     - ``make packets`` (front end and integrator at ss_cold, -40 and 30 C, schematic front end
       on the extracted core). In the single-ended channel's last run the alpha*Cv packet was
       0.24 % (-40 C) and 0.19 % (30 C) short of alpha*Cv*dVbe and the Cv packet within 2e-4 of
       Cv*Vbe. The earlier residue of 1.1
       to 1.6 % on the plate was the bench reading the plates inside the feedback switch's edge
       (doc/notes/packet_settle_measurement.md). What is left sits on the summing node at the
       end of phi2e (finite gain and the strobe's kick). The part that trim at 30 C can't
       remove is about 0.08 C. On the differential channel (``make packets`` recorded with commit
       020822d) the alpha*Cv packet is 1.16e-3 (-40 C) and 1.00e-3 (30 C) short, a change of
       about 0.03 C that trim can't remove (doc/notes/packet_settle_differential.md). The goal of
       1e-4 is not met. The accuracy bench takes each sample's own packets at -40 and 105 C into
       the model, together with the integrator's figures from the same closed-loop runs (M3), and
       row ``accuracy_trimmed`` holds at every corner (see the README for its figures).
   * - R4
     - en reached the analog at once and the logic two edges later, so a falling en let the
       logic count stale bits and raise done, and a short glitch was never seen.
     - serious
     - en low clears run, rst_int, the count and done asynchronously. Its release passes a
       two-flop synchroniser, so SETTLE restarts, and code loads only after a whole count.
     - Row ``logic_bench`` (``benches/logic_tb.sv``): en falls at every 100 ns step of a
       conversion and of the cycle after it, for 20 ns, 300 ns and 2.5 us, and run, rst_int and
       done must clear at once while code keeps the last whole count. Also
       ``tests/test_ctrl_sequences.py``.
   * - R5
     - The extracted core would have no net at which to break the PTAT loop, and no way to
       tell the start-up's current from the core's.
     - serious
     - amp_out, pgate and kick are pins of tdt_core, joined in tdt_analog. The start-up has
       its own supply pin vdd_start.
     - amp_out, pgate, kick and vdd_start are labelled pins of the drawn core, and LVS matches
       (``signoff/tdt_core.toml``). Benches ptat_loop, wakeup and startup run on the extracted
       core at tt, ss_cold and ff_hot in CI.
   * - R6
     - The CI time plan left out the planted faults, which rerun their rows at every corner.
     - serious
     - Each fault aims at the cheapest row that catches it. The alpha slip fails
       conversion_typical in one run.
     - Per-check times in the README. Five [[fault]] entries, each aimed at one short row or
       command: the alpha slip at conversion_typical (one run at tt) and, through ``make
       accuracy``, at the production trim script, the Miller cap at ptat_loop_pm, the pair's
       drains at the core's LVS and the early done at logic_bench. CI's run of commit 17c6a02
       caught all five; the faults check took 982 s, mostly the typical conversion, and the
       whole run 58 minutes on 8 cores. Its spec and faults runs add up to 347 core-minutes,
       which a 2-core machine could not finish within CI's limit; that aim is open
       (doc/notes/ci_time_limit.md).
   * - R7
     - done stayed high for two or three edges after start, and a short start pulse could miss
       every clock edge.
     - minor
     - A flop clocked by start catches the request, and done is gated by it.
     - Row ``logic_bench``: 50 ns start pulses at eight seeded clock phases each launch one
       conversion, and done falls within 1 ns of the next start. Also
       ``tests/test_ctrl_sequences.py``.
   * - R8
     - A trim LSB of 0.28 % gave 0.486 C steps, 32 codes could not span +/-8 C, and there was
       no accuracy budget.
     - minor
     - LSB of 0.288 % of alpha*Cv, span -8.0 to +7.5 C, half a code in B, OTA gain at least
       70 dB, a 2.4 C budget.
     - ``tests/test_trim.py`` (known answers at codes 0 and 31 and on both sides of a step, a
       planted sign error, garbled input) and rows ``accuracy_trimmed`` and
       ``accuracy_trimmed_stretch`` (72 model runs). The model sweep of all 32 trim codes at
       30 C is not built yet.
   * - S1
     - The wake-up and start-up benches judged only the time to settle. A core whose start-up
       never releases pgate settles quickly at many times its current, and passed.
     - serious
     - Both benches print the core current against dVbe/R (ptat_ratio), and the project's rows
       require 0.95 to 1.05.
     - Rows ``wakeup_ptat_value`` and ``startup_ptat_value``, at every corner. Both run now.
   * - S2
     - The caught start request reached the clocked control unsynchronised, so run and the
       counter clear could disagree when start came just before a clock edge.
     - serious
     - The start flag passes a two-flop synchroniser before any clocked logic reads it. Only
       done is gated by the flag directly.
     - Row ``logic_bench``: 50 ns start pulses at eight seeded clock phases each launch one
       conversion. The flow bench (``flow/run_flow.sh``) bounds every path from start into the
       clk domain at 20 ns in ``flow/constraint.sdc`` and times the routed logic at the slow and
       fast corners (rows ``flow_setup_slack`` and ``flow_hold_slack``). No structural check of
       the synchroniser runs: tdt_ctrl has no signoff configuration of kind block.
   * - S3
     - A start flag set asynchronously by the start level could not clear while a host held
       start high, so done never rose. A second start during a conversion masked done and began
       a second conversion.
     - serious
     - The flag is clocked by the rising edge of start with its input high, and held clear
       while run is high.
     - ``tests/test_ctrl_sequences.py`` (held start, repeated start). It fails on the
       level-set flag.
   * - S4
     - The start-up current row read only vdd_start, while a kick device left partly on draws
       its current from vdd through the op-amp's output into pgate.
     - serious
     - kick is its own pin of tdt_core. The wake-up bench reports the vdd_start current plus
       the magnitude of the kick current.
     - Row ``startup_idle`` on bench wakeup. It runs now.
   * - C1
     - At ss with low resistors and caps and -40 C, phi2e stayed closed only 26 ns after the
       strobe, short of the 30 ns that the OTA needs to take back the comparator's kick.
     - serious
     - The hold resistor of tdt_phases went from 270 to 330 kOhm (31 to 60 ns over every
       crossing, doc/notes/strobe_hold_low_res.md).
     - Row ``phases_strobe_hold`` at the three corners and ``make crossings``
       (doc/crossings.rst).
   * - C2
     - A ``.dc temp`` sweep of the core with mismatch fell into the zero-current state at 85
       to 105 C, in some ff_hot samples and one tt sample.
     - serious
     - The accuracy bench checks every point against kT/q ln 8 and the trend of Vbe, and takes
       a point that fails from a 6 us wake-up from en (doc/notes/accuracy_core_off.md).
     - Bench ``accuracy``, which fails if a point stays off after the wake-up.
   * - C3
     - At ff_hot and 105 C, one mismatch sample's comparator kept bs high with vint 114 mV below
       vth in a transient with a 2 ns step. At 0.5 ns the decision was right.
     - minor
     - The accuracy bench forces bs in its packet runs and keeps the comparator on vint as a
       load (doc/notes/accuracy_comparator_step.md).
     - Row ``conversion_wrong_decisions`` checks the conversion decision by decision at every
       corner. It counts the decisions whose bs, read 200 ns after the strobe, disagrees with the
       sign of vintp - vintn read 1 ns before it, wherever that difference exceeds 5 mV. Without
       mismatch the comparator's offset is under 0.1 mV, and the rest of the margin covers what
       the inputs move before the latch regenerates (``benches/conversion_figures.py``). The
       first differential conversions counted one and then two wrong decisions at ff_hot, where
       the StrongARM's outputs swapped late in the strobe in the simulation only, and a later
       run at tt saw the closed select latch flip in a quiet phase 2. The deck now runs Gear
       integration at reltol 1e-4 with xtrtol 7 (doc/notes/strobe_latch_flip.md,
       doc/notes/select_latch_gear.md), and CI's run of commit 17c6a02 counted no wrong decision
       and no select change at any corner.
   * - M1
     - The model held the integrator ideal. Its block run at tt leaves a residue of -0.76 mV on
       vint in every cycle (switch charge and the strobe's kick), -3.0 mV in the units of the
       packets, which takes 0.0024 off the density and moved the untrimmed reading of the typical
       part by about 1.7 C.
     - serious
     - Both benches that run the model take the integrator's gain, residue and reset level and
       the comparator's offset from short block runs at their own corner and sample
       (``benches/block_runs.py``, doc/notes/model_block_runs.md), and the reading constants
       were fitted again to the typical model with them (``make accuracy``).
     - Rows ``accuracy_trimmed`` (72 runs) and ``model_agreement`` (the model against the
       transistors' 128 decisions at tt and 27 C). The single-ended model held the residue at
       the corner's own value over -40 to 105 C. Since M3 the model takes the residue linearly
       in temperature between closed-loop runs at -40 and 105 C.
   * - M2
     - code and done were timed against clk with a 500 ns output delay, so the path from the
       start flag to done, which needs no clk edge, showed -482 ns of slack.
     - minor
     - code and done are timed against a virtual host clock with a 20 ns bound from clk and
       start, and no hold check (doc/notes/flow_done_crossing.md).
     - Rows ``flow_setup_slack`` and ``flow_hold_slack`` at the slow and fast corners.
   * - M3
     - The integrator's block run (``benches/block_runs_integrator.sp``) copies the front end's
       caps, bottom-plate switches and switch logic, merges alpha*Cv and its 16 trim units into
       one cap without their switch, drives the emitters from two sources behind 6.5 kOhm and
       biases the OTA from a resistor-fed mirror instead of tdt_core. A change to tdt_frontend or
       tdt_core would not reach the model's integrator figures: under the alpha slip they stay
       as they were. The copy exists because the run needs cycles without a packet, which the
       real front end can't give, to part the gain from the residue.
     - serious
     - The stand-in run is gone. The accuracy deck (``benches/accuracy_packets.sp``) runs each
       sample's whole channel (extracted core, front end with its trim array, integrator, phases
       and comparator) with the loop closed, six cycles after the reset at -40 C and five at
       105 C. ``benches/accuracy.py`` fits each step of vintp - vintn as a gain times the
       packet's charge over Cint, plus a memory times the previous packet's, plus a residue, and
       checks the steps beyond the three unknowns against the fit within 200 uV. The model
       (``model/tdt_analog_model.sv``) uses gain plus memory as its gain, and takes that gain,
       the residue and the reset level linearly in temperature between -40 and 105 C, held flat
       beyond them. Only the comparator's offset still comes from a block run of its own.
     - Closed. Rows ``accuracy_trimmed`` and ``model_agreement``, and the fault
       ``alpha_slip_model``, whose slip in tdt_frontend_half now reaches the model's figures.
       Eight samples at ss_cold and ff_hot on the tree of commit d21054e (2026-12-26, 8 cores
       shared with other runs) gave 0.79 to 1.33 C trimmed (doc/notes/model_block_runs.md). In
       CI's run of commit 17c6a02 the 72 runs gave 0.70 to 1.39 C trimmed, with residues of -457
       to +159 uV a cycle at -40 C and -116 to +125 uV at 105 C.
   * - D1
     - The differential alpha is the sum of both halves' alpha*Cv over the sum of their Cv. A
       slip of one unit in one half took alpha from 10 to 9.5, not 9, and moved the typical
       density by 0.0125 instead of 0.0256. An ideal loop of 128 decisions then gave density
       errors of 0.005 to 0.012, under the row's 0.016, so the planted fault went uncaught.
     - serious
     - Each half is one subcircuit, tdt_frontend_half in ``spice/tdt_frontend.spice``, placed
       as xhalfp and xhalfn with mirrored connections. The alpha slip is planted inside it
       (``tests/faults/alpha_slip.patch``), so both halves lose the unit and alpha falls to 9.
     - The packets bench, which checks the plates of both halves in every cycle, and the fault
       ``alpha_slip``, which must fail ``conversion_typical`` and, through ``make accuracy``,
       moves the model's alpha so that the trim script refuses the typical part. In CI's run of
       commit 17c6a02 the slip gave a density error of 0.0261, and the trim script refused the
       typical part, which read 11.0 C at 30 C and needed trim 55.9.
   * - D2
     - ota_loop broke the loop at ota_outp and ota_outn, but the CMFB senses the outputs on the
       OTA's side of that break. A common-mode probe there left the CMFB closed, so the bench
       could show no margin of the common-mode loop. A CMFB at 35 degrees would ring at every
       phi2e closing and strobe while every locked row passed.
     - serious
     - The CMFB's control path leaves tdt_ota on cmfb_out (the error amplifier's output) and
       cmfb_in (the node that sets the output common mode). Both pin pairs, ota_outp and
       ota_outn with cmfb_out and cmfb_in, also leave tdt_integrator and are joined in
       tdt_analog and in every bench that is not a loop bench, because ngspice can break a loop
       only between pins of placed instances.
     - ``ota_loop`` opens the differential loop at ota_outp and ota_outn and the common-mode
       loop at cmfb_out and cmfb_in, in phi1e and in phi2e, and prints the worst of the four
       margins as phase_margin_deg (row ``ota_pm``). It also prints the common mode 16 us after
       en rises from power-down (row ``ota_cm_settle``, within 10 mV of vcm). In CI's run of
       commit 17c6a02 the worst margin was 65.6 deg (common-mode loop in phi2e, ss_cold) and the
       common-mode error -1.48 to -1.56 mV. The crossings took the margin to 62.1 deg at ss with
       1.98 V (doc/crossings.rst).
   * - D3
     - With CDS the output common mode is vdd/3, 0.54 V at ss_cold. The folding nodes sit near
       0.15 V and the NMOS cascodes need about 0.1 V more, so an output below about 0.25 V
       leaves saturation. With 4 uA sourced and 8 uA sunk a side, a differential Cv step of
       0.415 V at -40 C took the falling output to 0.26 V.
     - minor
     - Each output must stay at or above 0.29 V at ss_cold through every phase, slewing
       included. Each side's folding sink takes the whole 20 uA tail, so an output slews alike
       in both directions, Cint is 1.5 pF a side, and 1 pF on each summing node keeps the
       output from following a Cv plate's kick too far.
     - Row ``conversion_lowest_output`` (either output from run to done, at every corner) and
       row ``integrator_common_mode_swing`` (common mode within 10 mV of vcm at the widest
       state). CI's run of commit 17c6a02 gave a lowest output of 0.339 V at ss_cold, 0.432 V at
       tt and 0.491 V at ff_hot, and a common-mode error of -0.76 to -1.48 mV. The integrator
       bench over five mismatch samples at each corner gave 0.293 V at ss_cold
       (doc/notes/ota_common_mode_swing.md).
   * - D4
     - A 1 % change of the readout bias over the supply range moves Vbe by Vt ln 1.01 and
       leaves dVbe alone. At 105 C that is 0.32 mV, or 0.097 C, which with the residue's
       0.035 C gave 0.13 C against the 0.1 C planned for the supply row.
     - minor
     - The readout current must change by under 0.5 % over 1.62 to 1.98 V (0.049 C at 105 C).
       The core was left as it was, since it meets this.
     - The supply bench prints QR1's current at both supplies and its change, and row
       ``supply_shift`` holds the reading at -40, 30 and 105 C. CI's run of commit 17c6a02 gave a
       current change of 0.028 to 0.080 % and a shift of 0.002 to 0.137 C over the nine cases.
       With mismatch (``make supply-mismatch``, eight fixed-seed samples at ss_cold and at
       ff_hot, -40 C), the run of commit 4255a2c (2026-12-26, 8 cores shared with other runs,
       30.5 minutes) gave 0.022 to 0.218 C at ss_cold and 0.000 to 0.052 C at ff_hot, with
       current changes of 0.036 to 0.081 % and a lowest output of 0.336 V at 1.62 V. Every
       sample meets the row's 0.3 C. The 0.1 C planned for the supply row is met at ff_hot and
       in two of the eight samples at ss_cold; the term that grew there is not yet found
       (doc/notes/supply_shift.md).
