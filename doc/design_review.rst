Design review
=============

The plan of Nunap was reviewed before the circuits were written, and the findings below are the faults that the review showed with a failing case. Each row gives the fix that the design carries and the row, test or run that covers it. R13 to R16 come from a second review, of the first transistor cut. R17 and R18 were found while the model and the datasheet were built.

The status column of R1 to R15 quotes the whole ``signoff run signoff/nunap.toml`` on the extracted core (run ``build/run_ext2``) and ``signoff run signoff/core.toml``, which were made while the ground bond wires of the benches had no effect (R17). R16 quotes ``make crossings`` on commit 449619d, with the ground bond wires in place. Where the whole run of the ``.ci/run`` on a clean clone of commit 6499754, with the ground bond wires in place, changes a status, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 5 9 26 28 18 14

   * - Id
     - Severity
     - Failing case
     - Fix in the design
     - Covered by
     - Status
   * - R1
     - serious
     - An npn emitter-follower beta helper stacks two Vbe (1.70 V at slow_cold) on the reference collector, above the 1.6 V limit and above VCC.
     - IREF enters the reference npn13G2 QR1. There is no npn helper. Each base line is driven by an sg13_hv_nmos common-source stage and an sg13_hv_pmos mirror, because a MOS source follower does not fit under 1.71 V either.
     - ``vce_peak`` (17 devices, bias included) and the own row ``iref_headroom``, at every corner.
     - Passed. Worst Vce 1.40 V at fast_cold, least IREF headroom 0.49 V at slow_cold (0.44 V at the crossings).
   * - R2
     - serious
     - A series-loss choke drops up to 0.22 V, and the cascode base sits above the supply, so the common-base device saturates at slow_cold.
     - The choke model has series and parallel loss for a peak Q of 8. L2 of 3.3 nH drops about 0.11 V. Each cascode base sits 0.13 V below VCC, set by an IREF copy through rsil. That drop grows with temperature but does not follow Vbe exactly.
     - ``op1db_high`` at the slow corners, ``vce_peak`` at fast_cold, and the crossings run outside CI.
     - Passed at the five corners (least P1dB 2.96 dBm at fast_cold) and at the six crossings (least 1.47 dBm with slow devices and fast passives at -40 C).
   * - R3
     - serious
     - A series range switch on a base line has almost no gate overdrive at slow_cold.
     - The switch MS shunts the base of the second reference device QR2L to GND, so its gate sees all of VCC.
     - Own rows ``range_ratio`` at every corner and ``range_ratio_mismatch`` over 10 samples.
     - Passed. 0.500 to 0.518 over corners, 0.462 to 0.518 over samples.
   * - R4
     - serious
     - A configuration of kind models runs no DRC, LVS or extraction, and no faults were planned.
     - The core gets its own configuration of kind analog once drawn. The input-network fault is planted now.
     - The ``[[fault]]`` entry ``tests/faults/wrong_r1.patch`` against ``s11_high``.
     - Passed. ``signoff/core.toml`` passes DRC and LVS and ``core_gain_high``. The R1 fault and the layout fault (a dropped via, against LVS) are caught. The model fault waits for the model and is listed in ``signoff/pending``.
   * - R5
     - serious
     - A -10 dBm burst compresses a design that just meets 9 dB and 0 dBm.
     - The burst is sent at -25 dBm, 12 dB below the input P1dB of -12.9 dBm at tt.
     - ``burst_gain_tt`` and ``burst_gain``.
     - Passed. 17.3 dB at tt, least 16.9 dB at slow_cold. The datasheet comparison with S21 is not written yet.
   * - R6
     - serious
     - RT in rsil falls to 22 ohm at fast_cold, where the output current runs short.
     - Stage two is biased near 16 mA (13.9 mA simulated at tt, 3.6 mA in stage one). RT stays in rsil.
     - ``op1db_high`` at the fast corners.
     - Passed. 2.96 dBm at fast_cold and 4.29 dBm at fast_hot.
   * - R7
     - moderate
     - Base current through RB2 at a beta of 300 drops 16 mV and lowers the stage-two current.
     - Each reference leg carries a base resistor scaled by its ratio (12 kohm against 32 emitters on four 1.5 kohm RB2, 4 kohm against Riso).
     - ``op1db_high`` and ``gain_high`` at slow_hot, and ``range_ratio``.
     - Passed.
   * - R8
     - moderate
     - C2 on a helper-driven base line makes the stage-one loop ring for 13 ns.
     - C2 sits behind the 200 ohm Riso. Both bias loops are Miller compensated. ``bias_step`` reads both stages. The burst starts 100 ns after IREF.
     - ``bias_overshoot`` at every corner and ``burst_gain``.
     - Passed. 2.98 % at tt, 7.31 % at fast_cold, and at most 6.29 % at the crossings.
   * - R9
     - moderate
     - Drive levels shorter than the thermal and bias time constants bias the fitted P1dB.
     - Each level is held 30 ns and read over its last 20 periods (3.08 ns).
     - Own row ``p1db_settle`` and the CI time in the README.
     - Passed. At most 0.0014 dB.
   * - R10
     - moderate
     - The sampled rows could not fail, while the output P1dB was not sampled.
     - ``op1db_high_mismatch`` is run at slow_cold, and every mirror device is its own instance.
     - ``op1db_high_mismatch`` and ``range_ratio_mismatch``.
     - Passed. Least P1dB 2.71 dBm over 10 samples.
   * - R11
     - moderate
     - A ratio of 70 at 1.75 times the density misses half current in the low range.
     - The stage-two mirror runs at 0.5 mA per emitter in the high range and 0.25 mA in the low range, in both legs.
     - ``range_ratio`` at every corner.
     - Passed.
   * - R12
     - minor
     - K above 1 and abs(delta) below 1 were locked as inclusive bounds.
     - The locked rows are 1.001 and 0.999.
     - ``k_high``, ``k_low``, ``delta_high``, ``delta_low``.
     - Passed. Least K 13.4 at fast_cold, largest abs(delta) 0.984 at fast_hot.
   * - R13
     - serious
     - The stage-two bias loop was underdamped at every corner. At fast_cold the stage-two current overshot 22.2 % at power-up and 11.4 % and 10.0 % on IREF steps between 200 and 150 uA.
     - The MPb gates sit behind a 3 kohm and 2.5 pF filter outside the loop. The stage-two zero resistor is 1 kohm with a 5 pF Miller capacitor, and the stage-one zero resistor is 10 kohm.
     - ``bias_overshoot`` at every corner, on the extracted core.
     - Passed. At most 7.31 % at fast_cold, and at most 6.29 % at the crossings.
   * - R14
     - serious
     - MPa and MPb ran at 0.84 V and 0.43 V at tt, and MPb kept 0.23 V at slow_cold. The stages ran at 3.6 and 13.9 mA.
     - MN2 is 16 um by 1 um with 3 kohm under its source, which lowers the reference collector. A 650 ohm resistor in the MPa diode equalises the drain voltages at tt. Reref1 is 600 ohm and Recopy 560 ohm, which makes up the IREF lost in the bench shunt.
     - Own row ``reference_headroom`` (at least 0.3 V at every corner) and ``op1db_high_mismatch``.
     - Passed. At least 0.54 V at slow_cold (0.51 V at the crossings). The drain voltages agree within 15 mV at tt and drift 0.3 V apart at slow_cold and fast_hot. The stages run at 3.9 and 15.9 mA at tt. Least mismatch P1dB 2.71 dBm.
   * - R15
     - moderate
     - Nothing states the RF input at which an npn13G2 first passes 1.6 V.
     - ``bench/overdrive.sp`` drives RFIN from -7 to +1 dBm in 1 dB steps at 3.1, 6.5 and 10.6 GHz and scans every npn13G2. The datasheet states its least figure as the absolute maximum RF input.
     - Own row ``max_input`` (at least -3 dBm at every corner) and the datasheet's absolute maximum ratings.
     - Passed with the ground bond wires in place. -2.0 dBm at tt and -1.0 dBm at the other four corners, set each time by a stage-two common-base device at 3.1 GHz.
   * - R16
     - moderate
     - The crossings that the specification asks for had not been run.
     - ``make crossings`` runs ``sp_high``, ``sp_low``, ``bias_step``, ``power`` and ``p1db_high`` at slow and cold at 1.89 V, fast and hot at 1.71 V, and with the passives at the opposite corner to the transistors at both temperature ends.
     - ``doc/crossings.rst``, outside CI.
     - Run on the extracted core with the ground bond wires in place. Every row of ``bias_step``, ``power`` and ``p1db_high`` is met. S11, S22 and K miss at the crossings as they do at the five corners (R17), and the stretch row ``flatness_high`` misses at four crossings, at 1.01 to 2.23 dB. The first run, on the schematic, found ``iref_headroom`` at 0.27 V, which MN1 of 8 um now mends.
   * - R17
     - critical
     - ngspice takes any node named ``gnd``, inside a subcircuit too, for its global ground, so the four ground bond wires of the bench package were shorted and every run simulated an ideal ground. With the bond wires in place, the output current's return through their 0.1 nH reaches the input as signal, and the two stages together do not invert. On the extracted core K is -6.4 at tt and -10.9 at fast_hot, and S22 is -3.6 dB at tt.
     - The ground node is ``vss`` everywhere, and a test fails if ``gnd`` comes back. No fix of the instability is in this revision. Three attempts within one ground (less stage-one gain, a different output termination, an interstage roll-off) and several more left K below 1. A split of GND into an input-side and an output-side pin with two bond wires each met every S-parameter row at the five corners on the schematic, but it changes the ports and waits for its own review.
     - ``k_high``, ``k_low``, ``s11_high``, ``s11_low``, ``s22_high``, ``s22_low`` at every corner, now with the ground bond wires in every bench.
     - Open. The six rows are missed and listed in ``signoff/pending``, with ``nunap:faults:wrong_r1``, whose row now fails without the fault.
   * - R18
     - moderate
     - With IREF at zero, the stage-two reference node charges from leakage until its loop fires a burst of supply current, near 10 us after turn-off at tt, so the driver is not quiet in power-down.
     - None in this revision. A pull-down on the reference node while IREF is zero would hold the loop off.
     - The stretch row ``power_down`` reads the quiet level only. The burst was seen in a 60 us transient of the power bench at tt, made once outside the sign-off.
     - Open, stated in the datasheet.
