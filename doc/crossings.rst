Crossings
=========

The project's corners pair the slow process with -40 C, 1.62 V and high resistors and caps, and the
fast process with 105 C, 1.98 V and low resistors and caps. The specification's ranges (1.62 to 1.98 V,
-40 to 105 C) allow other combinations, and some of them are worse for a block than either corner. We
run each block's shortest bench once at seven of them with ``make crossings``. The configuration is
``crossings/tokdietherm_crossings.toml``, which CI does not run. Its rows hold each bench to the
specification's limit where there is one, and otherwise to the block's budget from the architecture.

Every figure below is from the schematic netlists (the crossings configuration simulates the
schematic of tdt_core, not its extracted layout). It comes from one run of ``make crossings`` on
commit 4255a2c (the fully differential readout) on 2026-12-26. The run took 21 minutes (60 CPU-minutes)
on a machine of 8 cores shared with other runs. Half of that CPU time went to the packets bench, whose
runs took 4 to 4.5 minutes each, and ota_loop now adds a 17 us wake-up transient to its four loops. The
single-ended channel's run of 2026-12-25 took 9.5 minutes.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and caps
   * - ss_cold_low
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_lowrc_hot
     - ss
     - 1.62 V
     - 105 C
     - low
   * - ff_highrc_cold
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_highrc_hot
     - ff
     - 1.98 V
     - 105 C
     - high

ss_cold_low is the project's ss_cold corner. It is repeated so that the table comes from one run. The
crossings of passives against transistors keep the supply of their process's own corner.

Results
-------

The columns follow the order of the table above. A limit marked (spec) is the specification's, (row)
is one of the project's own rows, and (budget) is the block's budget.

.. list-table::
   :header-rows: 1
   :widths: 10 9 14 12 7 7 7 7 7 7 7 6

   * - Block
     - Bench
     - Figure
     - Limit
     - ss_cold_low
     - ss_cold_high
     - ff_hot_low
     - ss_lowrc_cold
     - ss_lowrc_hot
     - ff_highrc_cold
     - ff_highrc_hot
     - Met
   * - tdt_core
     - wakeup
     - settle_us
     - at most 10 us (spec)
     - 2.40
     - 2.40
     - 1.52
     - 1.64
     - 2.08
     - 2.37
     - 2.03
     - yes
   * - tdt_core
     - wakeup
     - startup_ua
     - at most 0.1 uA (spec)
     - 2.3e-6
     - 6.2e-6
     - 8.1e-6
     - 2.3e-6
     - 6.5e-6
     - 4.8e-6
     - 1.1e-5
     - yes
   * - tdt_core
     - wakeup
     - ptat_ratio
     - 0.95 to 1.05 (row)
     - 1.012
     - 1.013
     - 1.014
     - 1.011
     - 1.016
     - 1.011
     - 1.014
     - yes
   * - tdt_core
     - ptat_loop
     - phase_margin_deg
     - at least 60 (spec)
     - 112.5
     - 113.1
     - 105.0
     - 107.6
     - 102.7
     - 114.3
     - 111.6
     - yes
   * - tdt_core
     - ptat_loop
     - tail_vsd_mv
     - at least 100 (row)
     - 260
     - 619
     - 941
     - 247
     - 773
     - 790
     - 1317
     - yes
   * - tdt_ota, tdt_integrator
     - ota_loop
     - phase_margin_deg, worst of four loops
     - at least 60 (spec)
     - 65.6
     - 62.1
     - 66.0
     - 66.8
     - 72.1
     - 65.4
     - 67.7
     - yes
   * - tdt_ota, tdt_integrator
     - ota_loop
     - pm_phi1_deg, pm_phi2_deg (differential)
     - reported
     - 94.3, 97.1
     - 93.8, 96.6
     - 90.9, 94.4
     - 90.6, 93.6
     - 89.3, 93.9
     - 93.9, 96.3
     - 95.1, 98.6
     - reported
   * - tdt_ota, tdt_integrator
     - ota_loop
     - pm_cm_phi1_deg, pm_cm_phi2_deg (common mode)
     - reported
     - 78.8, 65.6
     - 74.0, 62.1
     - 66.0, 68.0
     - 80.5, 66.8
     - 73.3, 72.1
     - 70.4, 65.4
     - 67.7, 70.1
     - reported
   * - tdt_ota
     - ota_loop
     - gain_db
     - at least 70 (budget)
     - 72.2
     - 73.7
     - 72.4
     - 73.5
     - 73.0
     - 72.0
     - 75.2
     - yes
   * - tdt_ota, tdt_integrator
     - ota_loop
     - beta_ugb_hz
     - at least 2.8 MHz (budget)
     - 4.48 M
     - 4.83 M
     - 8.22 M
     - 7.21 M
     - 8.62 M
     - 4.54 M
     - 5.78 M
     - yes
   * - tdt_ota
     - ota_loop
     - cm_error_mv
     - within +/- 10 mV (budget)
     - -1.38
     - -0.50
     - -2.90
     - -1.68
     - -4.01
     - -1.12
     - -1.14
     - yes
   * - tdt_integrator
     - integrator
     - settle_error_ppm
     - at most 1000 (budget)
     - 457
     - 27
     - 367
     - 8
     - 734
     - 33
     - 233
     - yes
   * - tdt_integrator
     - integrator
     - kick_residue_mv
     - reported
     - -0.36
     - -0.83
     - +0.58
     - +0.66
     - +0.57
     - -0.73
     - -0.60
     - no budget
   * - tdt_integrator
     - integrator
     - vint_low_mv, vint_high_mv
     - within vcm +/- 400 mV (budget)
     - -183, 177
     - -184, 176
     - -185, 176
     - -184, 178
     - -187, 174
     - -185, 175
     - -183, 177
     - yes
   * - tdt_integrator
     - integrator
     - vout_min_mv
     - at least 290 mV (budget)
     - 296
     - 416
     - 313
     - 305
     - 313
     - 417
     - 423
     - yes
   * - tdt_integrator
     - integrator
     - cm_error_wide_mv
     - within +/- 10 mV (budget)
     - -0.76
     - -0.43
     - -2.59
     - -1.20
     - -4.47
     - -1.03
     - -0.79
     - yes
   * - tdt_comparator
     - comparator
     - decision_ns
     - at most 20 ns (budget)
     - 2.69
     - 1.25
     - 1.37
     - 2.69
     - 1.93
     - 0.90
     - 0.91
     - yes
   * - tdt_comparator
     - comparator
     - offset_mv
     - within +/- 10 mV (budget)
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - 0.05
     - yes
   * - tdt_phases
     - phases
     - gap_ns
     - at least 5 ns
     - 17.3
     - 13.3
     - 7.9
     - 10.8
     - 8.4
     - 13.5
     - 13.3
     - yes
   * - tdt_phases
     - phases
     - strobe_hold_ns
     - at least 30 ns (row)
     - 41.0
     - 40.7
     - 45.7
     - 31.4
     - 40.1
     - 45.6
     - 60.1
     - yes
   * - tdt_phases
     - phases
     - phi2e_to_phi2_ns
     - above 0
     - 6.2
     - 4.5
     - 2.9
     - 4.0
     - 3.4
     - 4.3
     - 4.4
     - yes
   * - tdt_phases
     - phases
     - idle_v, off_v
     - at most 0.1 V each
     - 2e-6, 6e-9
     - 4e-6, 1e-8
     - 4e-6, 5e-7
     - 3e-6, 6e-9
     - 1e-6, 1e-8
     - 6e-6, 1e-8
     - 4e-6, 8e-7
     - yes
   * - tdt_frontend
     - packets
     - alpha_packet_error
     - goal 1e-4
     - -1.3e-3
     - -1.3e-3
     - -4.8e-3
     - -0.8e-3
     - -6.4e-3
     - -2.0e-3
     - -1.7e-3
     - no, as at the corners
   * - tdt_frontend
     - packets
     - cv_packet_error
     - goal 1e-4
     - +6.0e-4
     - -4.3e-4
     - +1.7e-4
     - -1.6e-4
     - +2.2e-4
     - -6.4e-4
     - -5.1e-4
     - no, as at the corners
   * - analog macro
     - powerdown
     - idd_off_ua
     - at most 0.5 uA (spec)
     - 6.3e-4
     - 1.2e-3
     - 1.3e-2
     - 6.3e-4
     - 3.1e-3
     - 7.0e-4
     - 1.7e-2
     - yes

The phases bench also keeps the strobe inside phi2e (phi2e_to_strobe_ns of 479 to 491 ns), and the
comparator's offset is the resolution of its 0.2 mV ramp, since these runs carry no mismatch.

The core, tdt_phases and tdt_comparator are the circuits of the single-ended run and gave the same
figures to the digits shown. What the differential readout changed:

- ota_loop's phase_margin_deg is now the worst of four loops, and the common-mode loop sets it at
  every crossing. Its lowest margin is 62.1 degrees, in phi2e at ss_cold_high, and 65.6 degrees at
  ss_cold_low, the project's ss_cold corner. The differential loops
  keep 89 to 99 degrees, against 101 to 105 degrees for the single-ended OTA.
- The strobe's kick reaches both outputs alike, so what it leaves at the end of phi2e fell from
  -1.4 to -4.2 mV to within 0.83 mV either way. Linear settling is
  worst at ss_lowrc_hot, 734 ppm against 1,000.
- The output common mode stays within 4.5 mV of vcm, both after wake-up and at the widest state,
  and is furthest off at ss_lowrc_hot.
- The lowest output while slewing is 296 mV at ss_cold_low, 6 mV above its floor.

Every figure that the earlier rows name is still printed, so no row had to move. For this run the
configuration gained three rows on the differential readout's budgets (``ota_cm_settle``,
``integrator_lowest_output`` and ``integrator_common_mode_swing``), and the description of
``ota_pm`` now names all four loops.

Failures
--------

No row with a limit failed at any crossing. The goals for packet settling were missed, as at the
project's corners:

- The alpha*Cv packet is 0.08 to 0.20 % short at five crossings and 0.48 % and 0.64 % short at the
  two that pair 1.62 V with 105 C (ff_hot_low and ss_lowrc_hot). There the bench's forced sequence
  puts two alpha packets in a row and takes vintn to 0.289 V, at the floor where the OTA's cascodes
  leave saturation, and the summing nodes end phi2e up to 0.85 mV apart (note
  packet_crossing_output_floor.md). A conversion keeps each output within about 0.12 V of vcm at
  105 C, so this is a figure of the bench's sequence. Nothing was changed.
- The Cv packet is within 6.4e-4 of Cv*Vbe against the goal of 1e-4. Both packets keep the error on
  the summing nodes that the note packet_settle_differential.md describes.

The rows with the least margin are ``ota_pm`` (62.1 degrees at ss_cold_high), ``integrator_settling``
(734 ppm at ss_lowrc_hot), ``integrator_lowest_output`` (296 mV at ss_cold_low) and
``phases_strobe_hold`` (31.4 ns at ss_lowrc_cold).

The core (tdt_core) met every row at every crossing. Its lowest figures are a loop phase margin of
102.7 degrees and a tail Vsd of 247 mV, both at ss with low res and cap.

Earlier run
-----------

The run of 2026-12-25 on the single-ended channel found two failures, and both were fixed:

- tdt_phases held phi2e only 26.4 ns after the strobe at ss_lowrc_cold, against 30 ns. The hold
  resistor went from 270 to 330 kOhm, which gives 31.4 ns there and 41 to 45 ns at the project's
  corners (note strobe_hold_low_res.md). The row ``phases_strobe_hold`` now runs at the project's
  three corners in CI. The crossing itself can't be a corner of the project's configuration without
  running every locked row there, so ``make crossings`` keeps it.
- The integrator's settling figure first came out at 10,000 to 25,000 ppm at every crossing, and at
  the project's corners as well. It held the strobe's kick, which the bench now reports on its own as
  kick_residue_mv (note integrator_settle_kick.md).

Not run
-------

The startup, supply, conversion and accuracy benches were not run at the crossings, and no run here
carries mismatch samples. The crossings use the schematic of the core, and the extracted core has not
been run at them. In particular no conversion has been run at 1.62 V and 105 C, so its lowest output
there is known only from the integrator bench.
