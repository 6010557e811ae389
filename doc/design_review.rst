Design review
=============

The plan of Nunap was reviewed before the circuits were written, and the findings below are the faults that the review showed with a failing case. Each row gives the fix that the design carries and the row, test or run that covers it. R13 to R16 come from a second review, of the first transistor cut. R17 and R18 were found while the model and the datasheet were built, R19 to R30 come from the review of the drawn core and its package, R31 to R41 from the review of that release, which asked for margin at every corner and crossing, and R47 to R50 from the review of the protection plan. R51 was found after that release, with a board's capacitance on IREF. R42 to R46 belong to the pulse shaper, which is not built yet.

Unless a row names another run, the status column quotes the release run. That is the whole ``signoff run`` of ``signoff/nunap.toml``, ``signoff/core.toml`` and ``signoff/crossing.toml`` in the ``.ci/run`` on a clean clone of commit 6dbf51c, with the core extracted and the paddle package in every bench, and all three ended in SIGNOFF PASS. The crossings quoted come from ``make crossings`` on commit 99ec70b and the band-edge figures from ``make band-edge`` on the same commit, whose circuits and benches are those of the release run. Those rows describe the driver before its protection. R47 to R50 quote the run of the protected driver instead, the same three configurations in the ``.ci/run`` on a clean clone of commit 4dad697, and ``make crossings`` and ``make band-edge`` on commit 4c962df, whose circuits are those of that run. R51 quotes the ``.ci/run`` on a clean clone of commit ea6ef78.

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
     - Passed. Worst Vce 1.37 V at slow_cold at 6.5 GHz and 1.40 V at 10.6 GHz, least IREF headroom 0.48 V at slow_cold (0.43 V at the crossings).
   * - R2
     - serious
     - A series-loss choke drops up to 0.22 V, and the cascode base sits above the supply, so the common-base device saturates at slow_cold.
     - The choke model has series and parallel loss for a peak Q of 8. L2 of 3 nH drops about 0.13 V at 18.8 mA. Each cascode base sits 0.13 V below VCC, set by an IREF copy through rsil. That drop grows with temperature but does not follow Vbe exactly.
     - ``op1db_high`` at the slow corners, ``vce_peak`` at fast_cold, and the crossings run outside CI.
     - Passed at the five corners (least P1dB 4.20 dBm at slow_hot) and at every crossing (least 3.09 dBm with slow devices and fast passives at 85 C).
   * - R3
     - serious
     - A series range switch on a base line has almost no gate overdrive at slow_cold.
     - The switch MS shunts the base of the second reference device QR2L to GND, so its gate sees all of VCC.
     - Own rows ``range_ratio`` at every corner and ``range_ratio_mismatch`` over 10 samples.
     - Passed. 0.470 to 0.513 over corners, 0.438 to 0.498 over samples.
   * - R4
     - serious
     - A configuration of kind models runs no DRC, LVS or extraction, and no faults were planned.
     - The core gets its own configuration of kind analog once drawn. The input-network fault is planted now.
     - The ``[[fault]]`` entry ``tests/faults/wrong_r1.patch`` against ``s11_high``.
     - Passed. ``signoff/core.toml`` passes DRC, LVS and ``core_gain_high``. The R1 fault, the reference fault (against ``op1db_high_10g6``) and the layout fault (a dropped via, against LVS) are caught.
   * - R5
     - serious
     - A -10 dBm burst compresses a design that just meets 9 dB and 0 dBm.
     - The burst is sent at -25 dBm, 15.5 dB below the input P1dB of -9.5 dBm at tt.
     - ``burst_gain_tt`` and ``burst_gain``.
     - Passed. 14.90 dB at tt, least 14.36 dB at slow_cold.
   * - R6
     - serious
     - RT in rsil falls to 22 ohm at fast_cold, where the output current runs short.
     - Stage two is biased at 18.8 mA (3.9 mA in stage one). RT is 80 ohm of rppd, which holds its value at fast_cold (R31).
     - ``op1db_high`` at the fast corners.
     - Passed. 5.62 dBm at fast_cold and 4.93 dBm at fast_hot.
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
     - Passed. 2.81 % at tt, 7.63 % at fast_cold, and at most 6.59 % at the crossings.
   * - R9
     - moderate
     - Drive levels shorter than the thermal and bias time constants bias the fitted P1dB.
     - Each level is held 15 ns and read over its last 20 periods (3.08 ns). Held 30 ns, the levels gave an output P1dB within 0.007 dB of these at slow_cold and fast_cold.
     - Own row ``p1db_settle`` and the CI time in the README.
     - Passed. At most 0.0031 dB.
   * - R10
     - moderate
     - The sampled rows could not fail, while the output P1dB was not sampled.
     - ``op1db_high_mismatch`` is run at slow_cold, and every mirror device is its own instance.
     - ``op1db_high_mismatch`` and ``range_ratio_mismatch``.
     - Passed. Least P1dB 4.81 dBm and least range ratio 0.438 over 10 samples.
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
     - Passed. Least K 1.33 at fast_cold, largest abs(delta) 0.983 at fast_hot.
   * - R13
     - serious
     - The stage-two bias loop was underdamped at every corner. At fast_cold the stage-two current overshot 22.2 % at power-up and 11.4 % and 10.0 % on IREF steps between 200 and 150 uA.
     - The MPb gates sit behind a 3 kohm and 2.5 pF filter outside the loop. The stage-two zero resistor is 1.5 kohm with a 5 pF Miller capacitor, and the stage-one zero resistor is 10 kohm.
     - ``bias_overshoot`` at every corner, on the extracted core.
     - Passed. At most 7.63 % at fast_cold, and at most 6.59 % at the crossings.
   * - R14
     - serious
     - MPa and MPb ran at 0.84 V and 0.43 V at tt, and MPb kept 0.23 V at slow_cold. The stages ran at 3.6 and 13.9 mA.
     - MN2 is 16 um by 1 um with 3 kohm under its source, which lowers the reference collector. A 650 ohm resistor in the MPa diode equalises the drain voltages at tt. Reref1 is 600 ohm and Recopy 560 ohm, which makes up the IREF lost in the bench shunt.
     - Own row ``reference_headroom`` (at least 0.3 V at every corner) and ``op1db_high_mismatch``.
     - Passed. At least 0.52 V at slow_cold (0.49 V at the crossings). Least mismatch P1dB 4.81 dBm.
   * - R15
     - moderate
     - Nothing states the RF input at which an npn13G2 first passes 1.6 V.
     - Three overdrive benches, one a carrier at 3.1, 6.5 and 10.6 GHz, drive RFIN from -3 to +13 dBm in 2 dB steps and scan every npn13G2. The datasheet states the least figure as the absolute maximum RF input.
     - Own rows ``max_input_3g1``, ``max_input_6g5`` and ``max_input_10g6`` (at least -3 dBm at every corner) and the datasheet's absolute maximum ratings.
     - Passed. -1 dBm at 3.1 GHz (slow_cold) and at 6.5 GHz (tt), where the output cascode Q2b first passes 1.6 V at +1 dBm, and at least +3 dBm at 10.6 GHz (fast_cold).
   * - R16
     - moderate
     - The crossings that the specification asks for had not been run.
     - ``make crossings`` runs ``sp_high``, ``sp_low``, ``bias_step``, ``power`` and ``p1db_high`` at slow and cold at 1.89 V, fast and hot at 1.71 V, and with the passives at the opposite corner to the transistors at both temperature ends.
     - ``doc/crossings.rst``, outside CI.
     - Listed. Run on the extracted core with the paddle package, 131 of 132 figures met. Every binding row is met at every crossing, and with slow devices and fast passives at -40 C ``gain_high`` reads 11.10 dB and ``op1db_high`` 4.42 dBm (R31). The stretch row ``flatness_high`` misses with fast devices and slow passives at 85 C (1.15 dB). An earlier run, on the schematic, found ``iref_headroom`` at 0.27 V, which MN1 of 8 um now mends.
   * - R17
     - critical
     - ngspice takes any node named ``gnd``, inside a subcircuit too, for its global ground, so the four ground bond wires of the bench package were shorted and every run simulated an ideal ground. With the bond wires in place, the output current's return reaches the input as signal, and the two stages together do not invert. On the extracted core K was -6.4 at tt and -10.9 at fast_hot, and S22 -3.6 dB at tt.
     - The ground node is ``vss`` everywhere, and a test fails if ``gnd`` comes back. The die's ground reaches an exposed paddle through 16 coupled down-bonds, and the paddle reaches the board through a shared 5 pH path, which every bench models (R19, R26). Ce1 is removed, RL1 is 40 ohm, and RI of 15 ohm in series with CI damps the gain above the band.
     - ``k_high``, ``k_low``, ``s11_high``, ``s11_low``, ``s22_high``, ``s22_low`` at every corner on the extracted core, with the paddle package in every bench.
     - Passed, with the budget's margins. K at least 1.33 (high range) and 1.63 (low range) at fast_cold, S11 at most -9.69 dB at fast_cold and S22 at most -9.15 dB at slow_hot.
   * - R18
     - moderate
     - With IREF at zero, the stage-two reference node charges from leakage until its loop fires a burst of supply current (about 8 mW, first near 10 us at tt), and the DC operating point at IREF zero lands at 174 uW.
     - A hold-off pulls the stage-two reference collector low while IREF is zero (MHpull, MHsense and MHold in ``ip/bias.sp``), so the quiet state is the only one. The stage-two zero resistor is 1.5 kohm, because the loop now starts fully off at power-up.
     - Own rows ``power_down`` (mean at most 10 uW) and ``power_down_peak`` (at most 100 uW) at every corner, from ``bench/power_down.sp``, which turns IREF off and holds it at zero for 50 us and also starts from the operating point at IREF zero. ``bias_overshoot`` and ``burst_gain``.
     - Passed. Mean at most 0.084 uW and peak at most 1.15 uW, both at slow_hot, with no burst in either run. ``bias_overshoot`` at most 7.63 %.
   * - R19
     - critical
     - The split ground met the S-parameter rows only while the input pad, the input choke's ends and the base wiring were counted on the input-side ground. With the substrate as one node tied to the output side, K is 0.10 at fast_cold near 27 GHz and below 1 at every corner.
     - No split. One ground on an exposed paddle, as in R17.
     - The S-parameter rows on the extracted core, and the own K rows above 30 GHz.
     - Passed, as R17 and R20 give.
   * - R20
     - serious
     - K reached its least value at the sweep's 30 GHz edge and was still falling. On the split schematic it crossed 1 near 34 GHz at fast_cold.
     - ``sp_high`` and ``sp_low`` sweep to 50 GHz. The locked figures still read 0.1 to 30 GHz.
     - Own rows ``k_high_above`` and ``k_low_above``, K above 1.001 from 30 to 50 GHz at every corner.
     - Passed. At least 1.26 (high range) and 1.30 (low range), both at fast_hot, and 1.21 at the crossings.
   * - R21
     - serious
     - A 50 us power-down transient at a 20 ps print step makes 2.5 million points, about three hours a run.
     - ``bench/power_down.sp`` holds its time step to 5 ns.
     - The CI time in the README.
     - Passed. 43 s at tt in a run of its own.
   * - R22
     - moderate
     - A 20-minute CI target could not be met with the runs kept. The last CI before this revision took 27.4 minutes.
     - The target is 25 minutes. The P1dB levels are held 15 ns instead of 30 ns (R9), the burst bench steps at 4 ps instead of 2 ps, ``bias_step`` and ``power`` print every 50 ps instead of 20 ps, the own rows of the longest benches come first, because the sign-off starts its runs in the order of the rows, and pytest and the core's sign-off run beside the driver's. No row lost a corner or a sample.
     - The CI time in the README, from a clean clone.
     - Passed. The ``.ci/run`` on a clean clone of commit 6dbf51c took 1096 s (18.3 minutes) on 8 cores, 943 s of it in the driver's benches and 127 s in its planted faults. The run of commit a16bcde, whose benches and circuits are the same but for the model's datasheet curves, took 1098 s.
   * - R23
     - moderate
     - Read from IREF's fall, the power-down mean includes the 300 ns in which the bias generator discharges.
     - The power-down figures are read from 1 us after IREF reaches zero.
     - The ``power_down`` rows.
     - Passed, as R18 gives.
   * - R24
     - moderate
     - The figures depend on the shared inductance between the die's ground and the board plane.
     - The benches carry the 5 pH paddle path. ``make paddle`` sweeps it over 0, 2, 5, 10 and 20 pH at the five corners outside CI and writes ``doc/paddle.rst``, and the datasheet states the mounting and the largest shared inductance that keeps every row.
     - ``make paddle`` and ``doc/paddle.rst``, outside CI, and the datasheet's "Mounting" section.
     - Passed. Every binding S-parameter row is met up to 10 pH on the extracted core (``make paddle`` on commit ef2a48d, whose circuits are those of the release run). At 20 pH K of the high range is 0.96 at fast_cold.
   * - R25
     - minor
     - A change of the package or of the ground ports leaves the fault patches and the model bench's block deck on the old netlists.
     - The fault patches and the model's block deck follow the netlists in the same change.
     - Both ``[[fault]]`` entries of ``signoff/nunap.toml`` caught, and the model rows met, in CI.
     - Passed. The R1 fault fails ``s11_high`` at every corner (-2.54 dB at worst) and the reference fault fails ``op1db_high_10g6`` at slow_hot (-1.24 dBm).
   * - R26
     - critical
     - The down-bonds were modelled uncoupled. Four to a side at a 160 um pitch they couple (k 0.28, 0.16 and 0.11), and the ground rises from 20.6 to about 34.5 pH, which takes K below 1 near 20 GHz at fast_cold.
     - ``bench/fixture.sp`` couples the down-bonds of each side, and the damping is chosen against that model. The paddle sweep runs on it too.
     - ``k_high``, ``k_low``, ``s22_*`` on the extracted core with the coupled fixture.
     - Passed, as R17 gives. The 100 um pitch was not simulated on the extracted core.
   * - R27
     - serious
     - The damping changes the core, but the layout script still drew Ce1 and had no series resistor, so LVS would fail and the extracted core would lose the damping.
     - ``layout/core.tcl``, the core's schematic and all three fault patches change together.
     - Core LVS in ``signoff/core.toml``, and all three faults caught.
     - Passed. LVS matches, and each fault is caught only with its patch.
   * - R28
     - moderate
     - Removing Ce1 takes the rise at the top of the band out of stage one, and ``flatness_high`` misses at slow_hot.
     - L2 at 3.9 nH instead of 3.3 nH lifts the gain at the 3.1 GHz edge, where the least S21 sits once the stronger output stage is in.
     - ``flatness_high``, printed, and the datasheet's limits.
     - Passed (stretch). At most 0.98 dB at fast_hot. Missed at one crossing (1.15 dB, R16).
   * - R29
     - minor
     - The model bench's block deck copied the interstage by hand.
     - The interstage is one subcircuit, ``ip/interstage.sp``, which the core and the block deck both include.
     - ``model_op1db`` and ``model_output_p1db``.
     - Passed. ``model_op1db`` at most 0.15 dB, at slow_cold.
   * - R30
     - minor
     - The abs(delta) budget said 0.9. The worst value sits near 0.25 GHz, set by the AC-coupled ports.
     - The budget reads 0.98 with 0.018 of margin.
     - ``delta_high``, ``delta_low``.
     - Passed against the locked 0.999. The worst value is 0.983 at fast_hot, which leaves 0.016, less than the budget's margin of 0.018.
   * - R31
     - serious
     - With slow devices and fast passives at 1.71 V and -40 C, the extracted core gave S21 8.73 dB and output P1dB -0.04 dBm, both binding rows missed, because the rsil loads, the termination and the mirror's emitter resistors lose about 20 % there on top of their fast corner.
     - RL1, RI, Re1, the four Re2, RT, the reference emitter resistors and Rck1, Rck2a and Rck2b are rppd, with each emitter resistor at the length of its reference partner. That crossing is a configuration of its own, ``signoff/crossing.toml``, with ``gain_high`` and ``op1db_high`` at the specification's limits. No other crossing has a binding row within 0.5 dB of its limit.
     - ``gain_high`` and ``op1db_high`` of ``signoff/crossing.toml`` in CI, and ``make crossings``.
     - Passed. 11.10 dB and 4.42 dBm at that crossing in CI.
   * - R32
     - moderate
     - The output P1dB was held only at 6.5 GHz, while a burst uses the whole band. At 10.6 GHz the release read 0.37 dBm at fast_cold, and at 3.1 GHz its peak Vce reached 1.45 V.
     - ``p1db_high_3g1`` and ``p1db_high_10g6`` share the drive of ``p1db_high``. ``make band-edge`` runs all three at the five corners and writes ``doc/band_edge.rst``, and own rows hold each edge at the corner where that run finds it least. The datasheet gives all three carriers.
     - Own rows ``op1db_high_3g1``, ``op1db_high_10g6`` (at slow_hot), ``vce_peak_3g1`` and ``vce_peak_10g6`` (at slow_cold), and ``doc/band_edge.rst``.
     - Passed. 4.40 dBm at 3.1 GHz and 2.92 dBm at 10.6 GHz at slow_hot, with peak Vce 1.38 V and 1.40 V at slow_cold. With slow devices and fast passives at 85 C the 10.6 GHz P1dB is 1.85 dBm, under the 2 dBm target, and with fast devices and slow passives at -40 C the 10.6 GHz peak Vce is 1.505 V, over the 1.5 V target (``doc/design_notes.rst``, runs outside CI).
   * - R33
     - moderate
     - The clean-clone ``.ci/run`` of the release took up to 1509 s, and the overdrive bench ran its three carriers in one deck of about 400 s a corner.
     - One overdrive bench a carrier, each with its own ``max_input`` row, so that they run side by side. The P1dB drive was shortened before any run was added.
     - The CI time in the README, from a clean clone.
     - Passed. The ``.ci/run`` on a clean clone of commit 6dbf51c took 1096 s (18.3 minutes) on 8 cores, 943 s of it in the driver's benches and 127 s in its planted faults. The run of commit a16bcde, whose benches and circuits are the same but for the model's datasheet curves, took 1098 s.
   * - R34
     - moderate
     - Stage two at 20 mA with the range ratio at 0.5 put the low range at 28.3 mW at tt, which leaves too little for ``pdc_low_mismatch``.
     - Stage two runs 18.8 mA, set by Recopy, and Rerefl at 75 ohm gives a range ratio near 0.48.
     - ``pdc_low`` and ``pdc_low_mismatch``.
     - Passed. 26.80 mW at tt and at most 28.46 mW over the samples, with 44.47 mW in the high range.
   * - R35
     - minor
     - The schematic read K 1.02 at fast_cold where the extracted core read 1.33, so a schematic trial misjudges stability.
     - Stability is judged on the extracted core alone. Every value chosen on the schematic was run on the extracted core before it was kept. The range step showed the same gap (2.8 % on the schematic, 9.2 % extracted), and its fix was chosen on the extracted netlist.
     - ``k_high``, ``k_low`` and the own K rows, on the extracted core.
     - Passed. K at least 1.33 and 1.63 to 30 GHz, and 1.26 and 1.30 from 30 to 50 GHz.
   * - R36
     - minor
     - One overdrive run at fast_hot aborted in ngspice with "malloc(): unaligned fastbin chunk detected", and the same deck passed when run again.
     - A recurrence keeps its deck and log, CI is rerun, and the case goes into the design notes.
     - The design notes.
     - Not seen again. No ngspice run aborted in the ``.ci/run`` of commits eb6a178, a16bcde and 6dbf51c, nor in the separate runs of the overdrive benches.
   * - R37
     - serious
     - The model bench drove the transistors and the model only to -8 dBm, where the stronger stage is not yet compressed at slow_cold, so the model rows would fail.
     - The model bench reads its levels from ``bench/p1db_drive.sp``, up to -1 dBm, so that it moves with the P1dB benches.
     - ``model_op1db`` and ``model_output_p1db`` at every corner.
     - Passed. ``model_op1db`` at most 0.15 dB and ``model_output_p1db`` at least 4.26 dBm.
   * - R38
     - serious
     - The P1dB drive topped out at -7 dBm, where the stronger stage compresses only 0.68 to 1.04 dB at 3.1 GHz.
     - The shared drive runs from -13 to -1 dBm in 2 dB steps after the -28 dBm gain reference, and the post-processor refuses a P1dB interpolated from the reference level.
     - ``op1db_high_3g1`` and ``doc/band_edge.rst``.
     - Passed. Every band-edge run at the five corners found its 1 dB point. At 3.1 GHz the input P1dB lies from -7.31 dBm (slow_hot) to -6.32 dBm (fast_cold), well under the top level of -1 dBm.
   * - R39
     - moderate
     - The added runs cost about 1,500 to 1,900 CPU seconds, which would have put CI over its target.
     - The P1dB drive has a 5 ns lead, 12 ns a level and no -20, -17 or -15 dBm levels. Run beside the old deck on the release's extracted core, the P1dB moved by at most 0.013 dB and ``settle_db`` read at most 0.0042 dB.
     - The CI time in the README, from a clean clone, and ``p1db_settle``.
     - Passed. The ``.ci/run`` on a clean clone of commit 6dbf51c took 1096 s (18.3 minutes) on 8 cores, 943 s of it in the driver's benches and 127 s in its planted faults. The run of commit a16bcde, whose benches and circuits are the same but for the model's datasheet curves, took 1098 s. ``p1db_settle`` at most 0.0031 dB.
   * - R40
     - moderate
     - At fast_cold the largest Vce sat on the cascode-base sinks QK2a and QK2b, whose rsil collector resistors lose about 30 % there.
     - Rck1, Rck2a and Rck2b are rppd. The Vce budget names the bias devices, since ``vce_peak`` and the band-edge rows scan every npn13G2.
     - ``vce_peak``, ``vce_peak_3g1`` and ``vce_peak_10g6``.
     - Passed. At every corner and carrier of ``doc/band_edge.rst`` the largest Vce at P1dB is now on the output cascode Q2b, not on QK2a, at most 1.40 V (10.6 GHz, slow_cold).
   * - R41
     - moderate
     - A low range of 9 mA or less, a ratio of 0.45, left 0.05 to the 0.4 limit while the ratio already spread by 0.04 over samples.
     - The low range runs about 9.1 mA, a ratio of 0.48 at tt.
     - ``range_ratio``, ``range_ratio_mismatch``, ``pdc_low``, ``pdc_low_mismatch``.
     - Passed. 0.477 at tt and 0.470 to 0.513 over corners, at least 0.438 over samples. The rppd mirror spreads the ratio by 0.06 over samples, more than the rsil mirror did.
   * - R47
     - critical
     - IREF and RANGE had no series resistor in front of their gates. A positive discharge into IREF took the pad to 13.2 V, on QR1's collector and the gates of MN1 and MHsense, and a negative one put 3.58 V of reverse base-emitter voltage on Q1a and the bias devices.
     - Both pins carry the kit's diode pair at the pad, a 290 ohm rppd between the pad and the whole die net, and a second pair of the same diodes on the die side (``ip/esd_bias_pin.sp``).
     - ``esd_iref`` and ``esd_range`` in both polarities at the five corners, with the rows on VCC, base-collector and reverse base-emitter voltage and the die side of both pins.
     - Passed. The die side reads at most 4.35 V in a discharge into IREF (slow_hot) and 4.56 V in one into RANGE (slow_cold), under the 5.1 V limit and over the 4 V target (``signoff/pending``). In those discharges the base-collector voltage stays at or under 3.64 V and the reverse base-emitter voltage at or under 0.30 V.
   * - R48
     - serious
     - A clamp of the kit's 172 fingers, conducting as a MOS transistor, held VCC at 8.59 V at slow_hot, over the 5.1 V base-collector rating.
     - ``ip/rail_clamp.sp`` has 3168 um of gate width, the width of 720 of the kit's 4.4 um fingers, sized at slow_hot and drawn as two rows of 24 fingers of 66 um with straps under 0.1 ohm (``doc/design_notes.rst``).
     - ``esd_vcc`` and the other discharge benches at the five corners, ``supply_ramp``, ``clamp_p1db``, ``clamp_burst``, and the planted fault ``tests/faults/shorted_trigger.patch`` against ``esd_vcc_vcc``.
     - Passed. VCC at the die reads at most 3.65 V over the five discharge benches (into VCC at slow_cold). After a 1 us or 10 us supply ramp the clamp carries under 0.01 uA, and at most 6.3 uA at the P1dB level and in the burst. With the trigger shorted, ``esd_vcc`` reads 7.05 to 7.44 V over the corners and the fault is caught.
   * - R49
     - serious
     - A negative discharge into RFIN pulled base1 to about -2.1 V through C1 and C2 and put 2.10 V of reverse base-emitter voltage on Q1a.
     - A grounded-gate sg13_hv_nmos of 36 um on base1 (``XMbase1`` in ``ip/core.sp``) holds it one junction drop under GND, and the input band-pass was retuned around its capacitance.
     - ``esd_rfin`` in both polarities at the five corners, gating the reverse base-emitter voltage of every npn13G2, and ``s11_high`` and ``s11_low``.
     - Passed. The reverse base-emitter voltage reads at most 0.99 V in a discharge into RFIN (slow_cold). S11 is at most -8.75 dB (fast_cold), under the -7 dB limit.
   * - R50
     - moderate
     - With the kit's diodes at both RF pads and nothing retuned, S22 of the high range fell to -7.69 dB at tt and K at fast_cold to 1.21 (1.17 from 30 to 50 GHz).
     - The output match (RT, CT, CC) is drawn in the core, and RT, CT, CC, L2, R1, C1 and L1 were retuned on the extracted core (``doc/design_notes.rst``, "Output match on the extracted core").
     - ``s11_*``, ``s22_*``, ``k_*``, ``k_high_above`` and ``k_low_above`` at the five corners, over the samples and in ``signoff/crossing.toml``.
     - Passed against the limits. S11 at most -8.75 dB (fast_cold), S22 at most -8.17 dB (slow_hot), K at least 1.30 from 0.1 to 30 GHz (fast_cold) and 1.12 from 30 to 50 GHz (fast_hot). In ``signoff/crossing.toml`` S21 of the high range reads 10.15 dB. The -9 dB, 1.2 and 10.5 dB targets are missed and listed in ``signoff/pending``, with their attempts in ``doc/design_notes.rst``.
   * - R51
     - serious
     - IREF was the stage-one loop's input, so 2 to 20 pF gave 68 to 88 % overshoot at tt.
     - IREF reaches a held internal node through an NMOS and PMOS mirror.
     - ``bias_overshoot_pin``, ``bias_overshoot_restart``.
     - Passed, 7.86 % at worst.
