Crossings
=========

The project's corners pair the slow process with -40 C, 1.62 V and high resistors and caps, and the
fast process with 105 C, 1.98 V and low resistors and caps. The specification's ranges (1.62 to 1.98 V,
-40 to 105 C) allow other combinations, and some of them are worse for a block than either corner. We
run each block's shortest bench once at seven of them with ``make crossings``. The configuration is
``crossings/tokdietherm_crossings.toml``, which CI does not run. Its rows hold each bench to the
specification's limit where there is one, and otherwise to the block's budget from the architecture.

Every figure below is from the schematic netlists (the crossings configuration simulates the
schematic of tdt_core, not its extracted layout) and comes from one run of
``make crossings`` on 2026-12-25, which took 9.5 minutes on three cores. That run includes the two
changes described under Failures.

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
     - phase_margin_deg
     - at least 60 (spec)
     - 102.9
     - 102.2
     - 102.8
     - 101.3
     - 102.9
     - 101.5
     - 105.3
     - yes
   * - tdt_ota
     - ota_loop
     - gain_db
     - at least 70 (budget)
     - 71.8
     - 74.8
     - 71.0
     - 73.0
     - 72.4
     - 72.6
     - 74.2
     - yes
   * - tdt_ota, tdt_integrator
     - ota_loop
     - beta_ugb_hz
     - at least 2.8 MHz (budget)
     - 3.78 M
     - 4.12 M
     - 7.18 M
     - 6.30 M
     - 7.71 M
     - 3.79 M
     - 4.71 M
     - yes
   * - tdt_integrator
     - integrator
     - settle_error_ppm
     - at most 1000 (budget)
     - 879
     - 527
     - 54
     - 31
     - 80
     - 700
     - 359
     - yes
   * - tdt_integrator
     - integrator
     - kick_residue_mv
     - reported
     - -2.41
     - -1.74
     - -3.42
     - -1.39
     - -2.81
     - -1.97
     - -4.20
     - no budget
   * - tdt_integrator
     - integrator
     - vint_low_mv, vint_high_mv
     - within vcm +/- 400 mV (budget)
     - -248, 270
     - -242, 270
     - -240, 269
     - -231, 272
     - -236, 270
     - -243, 270
     - -253, 267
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
     - yes, after the fix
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
     - -2.4e-3
     - +2.0e-3
     - -2.4e-3
     - -1.6e-3
     - -2.0e-3
     - +2.9e-3
     - -2.4e-3
     - no, as at the corners
   * - tdt_frontend
     - packets
     - cv_packet_error
     - goal 1e-4
     - -1.9e-4
     - -4.2e-4
     - +1.7e-4
     - -1.7e-4
     - +1.7e-4
     - -4.9e-4
     - -1.4e-4
     - no, as at the corners
   * - analog macro
     - powerdown
     - idd_off_ua
     - at most 0.5 uA (spec)
     - 6.1e-4
     - 1.1e-3
     - 9.9e-3
     - 6.1e-4
     - 1.5e-3
     - 6.4e-4
     - 1.5e-2
     - yes

The phases bench also keeps the strobe inside phi2e (phi2e_to_strobe_ns of 479 to 491 ns), and the
comparator's offset is the resolution of its 0.2 mV ramp, since these runs carry no mismatch.

Failures
--------

- tdt_phases held phi2e only 26.4 ns after the strobe at ss_lowrc_cold, against 30 ns. The hold
  resistor went from 270 to 330 kOhm, which gives 31.4 ns there and 41 to 45 ns at the project's
  corners (note strobe_hold_low_res.md). The row ``phases_strobe_hold`` now runs at the project's
  three corners in CI. The crossing itself can't be a corner of the project's configuration without
  running every locked row there, so ``make crossings`` keeps it.
- The integrator's settling figure first came out at 10,000 to 25,000 ppm at every crossing, and at
  the project's corners as well. It held the strobe's kick, which the bench now reports on its own as
  kick_residue_mv (note integrator_settle_kick.md). Linear settling meets its budget everywhere.
- The alpha*Cv packet misses the plan's goal of 1e-4 at every crossing, as it does at the corners. It
  is about -0.2 % everywhere except at 1.98 V and -40 C, where it turns to +0.2 to +0.3 %. The error
  sits on the summing node at the end of phi2e, where the OTA's finite gain and the rest of the
  strobe's kick are (note packet_settle_measurement.md), and its move with the supply is the term that
  keeps the supply_shift row open.

The core (tdt_core) met every row at every crossing. Its lowest figures are a loop phase margin of
102.7 degrees and a tail Vsd of 247 mV, both at ss with low res and cap.

Not run
-------

The startup, supply, conversion and accuracy benches were not run at the crossings, and no run here
carries mismatch samples. The crossings use the schematic of the core, and the extracted core has not
been run at them.
