Design notes
============

These are the failures met while Nunap was built, each with its cause and the fix now in ``ip/`` or ``layout/``. Every run named here is a ``signoff sim`` or ``signoff run`` of ``signoff/nunap.toml``, or an ngspice deck of the same netlist with the stimulus of ``bench/bias_step.sp``. Each note says whether the run used the schematic or the extracted core.

Supply resonance near 2.8 GHz
-----------------------------

The first ``sp_high`` run at tt showed S22 above 0 dB from 2.65 to 2.95 GHz and a negative Rollett K there. The two VCC bond wires and the four ground bond wires (0.3 nH in all) resonate with the 20 pF on-chip decoupling near 2.5 GHz. At that resonance the on-chip VCC is no AC ground, so the stage-two collector swing comes back through L2 and VCC into RL1 of stage one, and the loop around both stages has gain.

The decoupling capacitor now has 3 ohm of rsil in series (``XRvcc`` in ``ip/core.sp``), which is close to the tank's characteristic impedance. S22 at 3.1 GHz went from -3.0 dB to -10.6 dB, and K stays above 50 at every corner.

High-voltage PMOS too weak for the mirrors
------------------------------------------

The first bias generator used 4 um by 1 um sg13_hv_pmos devices. At full gate drive they carried only 57 uA, so the IREF pin rose to 2.5 V, above VCC, and the copy for the stage-two reference sat at 0.12 V. A sweep showed about 11 uA per um of width at 1.2 V of gate drive for a 0.5 um length. The mirrors now use units of 15 um and 25 um at 0.5 um length.

No room for a MOS source follower
---------------------------------

A source follower on a base line puts its gate one Vbe plus one Vgs above ground, which is about 0.93 V plus 0.77 V at slow_cold, so it does not fit under a 1.71 V supply with a mirror above it. Each base line is instead driven by an sg13_hv_nmos common-source stage whose drain feeds an sg13_hv_pmos mirror, so the reference collector (and the IREF pin) sits one Vgs above ground.

Bias loops oscillated
---------------------

With grounded compensation capacitors on the reference collectors, the stage-two loop had 82 dB of gain and a phase of -188 degrees at its 200 MHz crossover, and both stage currents oscillated near 100 MHz in ``bias_step``. Each loop is now compensated by a Miller capacitor from its line back to its reference collector, with a series resistor. A 3 kohm and a 4 kohm source resistor under the common-source stages lower the loop gain and the line current at power-up. The stage-two line carries only the light load of 12 kohm reference base resistors and 1.5 kohm RB2 resistors, so the range switch draws 75 uA from it instead of 150 uA.

The largest overshoot left is at power-up. The reference collector slews to the rail while the reference npn is still off, and the line overshoots while it comes back. This is 8.6 % at tt and over 20 % at fast_cold. A wider common-source device lowers the reference collector but doubles that overshoot, so the present sizes are a compromise that the corner work will revisit.

Cascode-base sinks near the Vce limit
-------------------------------------

The npn13G2 sinks that set VCAS1 and VCAS2 had their collectors on the VCAS nodes, 0.13 V below VCC, so their Vce was 1.58 V at tt and would pass 1.6 V at 1.89 V. A 2.5 kohm collector resistor on each (``XRck1``, ``XRck2a``, ``XRck2b``) brings their Vce near 1.1 V. ``vce_peak`` found them, because the P1dB bench scans every npn13G2 in the driver.

P1dB read windows included the next level's ramp
------------------------------------------------

The first ``p1db_high`` deck ramped each drive level up during the last 0.5 ns of the level before it, which lies inside that level's read window. Level 0 then read 1 dB above its set power and ``settle_db`` was 0.88 dB. Each level now ramps in during its own first 0.5 ns, and the read windows agree to 0.002 dB.

Stage-two current overshot on reference steps
---------------------------------------------

On the schematic of the first cut, ``bias_step`` showed 22.2 % of stage-two overshoot at power-up at fast_cold, and 11.4 % and 10.0 % when IREF stepped from 200 to 150 uA and back. The reference current enters the stage-two loop at the reference collector, where the Miller capacitor and its zero resistor also attach. A step there passes through the Miller branch onto the line within a few nanoseconds, before the loop can correct it.

The MPb gates now sit behind a filter of 3 kohm and 2.5 pF (``XRfilt``, ``XCfilt``), which lies outside the loop, so a reference step reaches the loop as a ramp of about 9 ns. On the schematic the IREF-step overshoot fell to 2.8 % at fast_cold. A 12 ns filter held the overshoot lower, but at slow_hot it delayed stage two until the high-range window of ``bias_step`` read a current that was still rising.

Reference collector near the rail
---------------------------------

MN2 was 8 um by 2 um with 4 kohm under its source, so the reference collector sat one Vgs plus 0.25 V above ground, 1.478 V under 1.708 V on chip at slow_cold. MPb kept 0.23 V. A first fix replaced MN2 with an npn13G2 common-emitter stage, which put the collector near 1.0 V. Its larger transconductance lifted the loop gain above 0 dB from 10 to 200 MHz, and on the schematic the stage-two current then overshot 27.6 % at power-up at fast_cold and 9.9 % on the range step at fast_hot, so that version was dropped.

MN2 is now 16 um by 1 um with 3 kohm under its source. The reference collector sits 0.54 V under VCC at slow_cold, and the own row ``reference_headroom`` holds it at 0.3 V or more. A 650 ohm resistor in the MPa diode (``XRlevel``) lowers its drain to that of MPb, so the two drain voltages agree within 15 mV at tt. They drift 0.3 V apart at slow_cold and fast_hot in opposite directions, because the MPa diode follows the PMOS threshold and the reference collector follows the NMOS one. The reference current stays within 4 % of 0.5 mA at the five corners.

Slow settling tail in stage one
-------------------------------

After the stage-two changes, stage one peaked 9 % above its final current at power-up at fast_cold on the schematic, and settled over about 50 ns. The 6 pF Miller capacitor and its 8 kohm zero resistor formed a slow pole-zero pair. A smaller zero resistor made this worse, because the IREF step then reaches the line through the Miller branch. A 12 kohm zero resistor cut the stage-one overshoot at power-up to 1.5 % at fast_cold. The resistor is now 10 kohm, for the reason given under "Input reflection above one near 250 MHz".

A diode from the IREF node to the stage-one line was also tried, to stop the IREF node from winding up above VCC at power-up. It slowed stage two at slow_hot until the high-range current was still rising at 100 ns, and one crossing failed its operating point, so it was not kept.

IREF pin at a crossing
----------------------

The first ``make crossings`` run on the schematic found ``iref_headroom`` at 0.27 V with slow devices and fast passives at -40 C. The IREF pin sits one Vgs of MN1 plus its source drop above ground. MN1 is now 8 um wide instead of 4 um, which lowered the pin by 0.17 V there.

Range step rang on the extracted core
-------------------------------------

The first ``signoff sim`` of ``bias_step`` on the extracted core gave 12.6 % of stage-two overshoot on the step from the low to the high range at tt, against 1.7 % on the schematic. The extraction put 81 fF of wiring on the reference collector, which is the input node of the Miller-compensated stage, and lowered the loop's second pole. Adding the same 81 fF to the schematic reproduced 9.5 %. Slowing the RANGE edge with an RC on the switch gate did not help, because the loop rang at its own frequency whatever the edge.

The zero resistor became 1 kohm, close to the inverse transconductance of MN2 with its mirror, and the Miller capacitor 5 pF. With the extracted wiring added to the schematic, the worst overshoot fell to 5.4 % over the five corners and the six crossings. The hold-off later raised the power-up overshoot, and the zero resistor is now 1.5 kohm, as "Power-up overshoot after the hold-off" explains.

Input reflection above one near 250 MHz
---------------------------------------

The first whole ``signoff run`` on the extracted core missed ``k_high`` and ``k_low`` at fast_hot, with K at -5.0 at 0.25 GHz. There the input is nearly lossless (C1 in series with L1 and C2), and the extracted input reflected 1.0003. Q1a's emitter capacitor gives its base a negative resistance, and the stage-one line, seen through Riso, lost damping when MN1 became 8 um wide and the zero resistor 12 kohm together. Either change alone kept K above 48 on the schematic. The zero resistor is now 10 kohm, which left the largest input reflection below 1 GHz at 0.9973 on the schematic and K at 13.4 or more on the extracted core, while the stage-one overshoot at power-up stays at 7.3 % at fast_cold.

Inner nets unnamed after extraction
-----------------------------------

After the core was drawn, ``power`` and ``p1db_high`` could not find the nets they probe, and the four stage-two cells and the QK2 pair came out of the match with invented net names such as ``emitter____``. LVS resolves the symmetric cells arbitrarily, so it cannot name their inner nets. The layout script now labels those nets in the top cell with their extracted names (``xs2_mid_1``, ``xbias_ck2a`` and so on), and the benches probe the extracted names, in which the levels inside the core join with an underscore. The benches therefore need the drawn core, and ``signoff sim --schematic`` cannot run ``power`` or ``p1db_high``.

R1 fault invisible on the drawn core
------------------------------------

The planted R1 slip changed only ``ip/core.sp``. Once the driver simulated the extracted core, the slip no longer reached the simulation, and LVS does not compare resistor bodies. A slip in the layout script alone makes LVS fail, so the simulation never runs. The planted slip now gives R1 the width of Riso in both the netlist and the layout script, as a copied line would, and ``s11_high`` reads -2.4 dB at tt.

Ground bond wires had no effect
-------------------------------

The benches feed GND through four bond wires, so that shared ground inductance is present in every stability run. Until this revision the node was named ``gnd`` in every subcircuit and bench, and ngspice takes any node of that name, inside a subcircuit too, for its global ground. The four bond wires were therefore shorted at both ends, and every earlier run, including the whole sign-off of the extracted core (run ``build/run_ext2``) and the crossings, simulated an ideal ground. The note "Supply resonance near 2.8 GHz" above was written under the same condition, with only the VCC bond wires in place.

The ground node of every subcircuit, the bench package and the drawn core's port is now ``vss``, and a test in ``tests/test_benches.py`` fails if a node named ``gnd`` comes back. The GND pin keeps its name in the documents.

Unstable with the ground bond wires in place
--------------------------------------------

With the ground bond wires in place, the whole run of the ``.ci/run`` on a clean clone of commit 6499754 finds K between -10.9 (fast_hot) and 0.63 in the high range and between -6.6 and 0.93 in the low range on the extracted core, S22 at -3.6 dB at tt and -2.4 dB at fast_cold, and S11 at -4.3 dB at fast_cold. On the schematic the high range at tt has a Rollett K of -2.8 near 0.35 GHz, where the input reflects 1.0018, and of about 0 from 15 to 20 GHz, and S22 of -2.8 dB at 10.6 GHz. The output current returns to the board through the 0.1 nH of the four ground bond wires, and the chip ground's swing reaches the input as if it were input signal, because the RF source is referenced to the board. The two stages together do not invert, so the loop is regenerative. With the input port referenced to the chip ground instead of the board, K is 37 again, which shows the path. The shared inductance also sets a reverse transmission S12 of -21 dB at 15 GHz and -18 dB at 20 GHz even with the transistors off, while the bond wires and pads keep S11 and S22 near -8 and -5 dB there. K above 1 then needs S21 near 0 dB by 15 to 20 GHz, with 9 dB or more at 10.6 GHz.

Three changes within one ground were tried on the schematic with ``bench/sp_high.sp`` and ``bench/sp_low.sp`` at tt and the fast and slow corners. None of them is in the design.

#. Less stage-one gain: RL1 from 70 to 35 ohm with the 0.5 pF emitter capacitor Ce1 removed. The high-range gain fell to 11.6 dB, and K was 0.51 at 17 GHz at tt and -0.02 at 20 GHz at fast_cold.
#. The output termination RT at 40 or 80 ohm instead of 56 ohm, on top of the first change. K was 0.59 and 0.43 at tt and about 0 at fast_cold.
#. A 0.3 pF shunt at the stage-one output, on top of the second change, as a roll-off above the band. S21 at 20 GHz fell to 1.1 dB, but K was 0.82 at 20 GHz and 0.59 at 0.45 GHz at fast_cold, the in-band gain fell to 9.07 dB and S22 rose to -4.95 dB.

Stronger stage-two emitter degeneration (K 0.27), cascode base resistors from a quarter to five times their value, a larger or undamped supply decoupling, a smaller CI and RC shunts at the base and the collector did not help either. A series resistor of about 13 ohm with C2 removes the failure near 0.35 GHz, where stage two's current returns through the VCC and ground bond wires below the decoupling resonance, but not the one above the band. A gain cut to 5.6 to 10.4 dB still left K at 0.28 at 23 GHz at fast_cold.

Two changes do pass on the schematic, and both are outside this revision's plan. With the ground inductance at 25 pH a bond wire (6 pH in all) the present design meets every S-parameter row at the five corners, with K at 1.87 or more. With GND split into two pins of two bond wires each, one for the input network and stage one and the other for the bias generator, stage two, the supply decoupling and the output network, every S-parameter row is met at the five corners in both ranges with no value changed. Its margins are thin (S11 -7.71 dB and K 1.17 at fast_cold), and C1 at 1.5 pF widens S11 to -8.05 dB. The split changes the ports and the layout's ground, so it waited for its own design review, and that review found it unsound ("Split ground failed with the substrate counted"). The driver now sits on an exposed paddle with its gain damped above the band ("Paddle package and damping above the band").

Model compression from stage two alone
--------------------------------------

The first model bench took the limiter's current from stage two alone, driven through the interstage behind the 70 ohm of stage one's load. Stage two compressed by 1 dB only at 22 mA of collector fundamental, and the model's output P1dB came out 2.4 dB above the transistors' at tt. At that drive stage one swings about 3 mA of its 4 mA, so it compresses alongside stage two. The block run now drives both amplifier stages at the driver's operating point, with the output network and 50 ohm, and the difference fell to 1.2 dB.

Model without a ground return
-----------------------------

A unilateral model matched the transistors' S21 within 0.48 dB only after a resonant pole pair was added, and its output P1dB still came out 1.2 dB high at tt. With the ground bond wires shorted for a test the difference was 0.6 dB, so the rest came from the regenerative ground loop, which also makes the transistors compress sooner. The model now returns its chip ground to the board through a fitted inductance and resistance, as the package does, and the fit refines every element on all four S-parameters. At tt the S21 difference fell to 0.13 dB.

The limit current itself still depended on which of several equivalent output networks the fit chose, because the model's collector node is not the transistors' collector. Taken as the block's collector current at 1 dB compression, it put the model's P1dB 1.17 dB above the transistors' at tt and 1.40 dB above at slow_hot in run ``build/run_gnd1``. The limit is now set so that the model's own output path, with its transconductance at zero as in the block, gives the block's output voltage at 1 dB compression. With that the difference at tt is 0.10 dB and at slow_hot 0.41 dB.

The first such fit let every element move, and it settled on different element sets that gave the same S-parameters, because a Norton transformation of the section behind each series capacitor leaves the ports unchanged. It then needed over a minute and sometimes ran out of evaluations. C1 and CC of the model are now held at their drawn 2 pF and 3 pF, and the fit takes about 15 seconds.

Supply bursts with IREF at zero
-------------------------------

In a 60 us transient of the power bench at tt, run once outside the sign-off, the driver did not stay quiet after IREF turned off. The stage-two reference node charges from leakage until its loop turns on for a moment, and the first burst came near 10 us, peaking at about 8 mW and carrying 0.13 nJ. The mean supply power from 0.5 to 60 us was 3.5 uW, against the quiet level of about 1.9 uW that ``bench/power_down.sp`` reads 400 to 500 ns after turn-off. The DC operating point with IREF at zero settles elsewhere, at 174 uW, so the bench then started with IREF on.

A hold-off now pulls the stage-two reference collector low while IREF is zero (``XMHold`` in ``ip/bias.sp``). A weak PMOS pulls its gate up, and an NMOS with its gate on the IREF pin pulls the gate down as soon as IREF flows, so the hold-off lets go at power-up and draws only the pull-up's current while the driver runs. ``bench/power_down.sp`` holds IREF at zero for 50 us after it falls, with the time step held to 5 ns, and starts a second run from the DC operating point at IREF zero. Both runs read the mean and the peak supply power from 1 us after IREF reaches zero. In the release run (the ``.ci/run`` on a clean clone of commit 45992f5, extracted core), neither run shows a burst at any corner. The mean is at most 0.069 uW and the peak at most 0.96 uW, both at slow_hot.

Planted reference slip and class AB
-----------------------------------

The planted slip in the stage-two mirror gives QR2 eight emitters instead of one, in the netlist and the layout. It cuts the stage-two current at tt from 15.4 mA to 5.9 mA, but the transistors' output P1dB falls only from 3.80 to 0.0 dBm at tt on the extracted core with an ideal ground, and rises again to 1.68 dBm at fast_cold. Below about 6 mA stage two runs in class AB, and its gain rises with drive, so the compression point stops following the bias. With four emitters the current was 8.3 mA and the P1dB 0.55 dBm at tt. With the ground bond wires in place, the fault run of the ``.ci/run`` on a clean clone of commit 6499754 read the model's P1dB under the slip at -0.26 dBm at tt, -2.08 dBm at slow_cold and -0.64 dBm at slow_hot, but at 0.89 and 2.45 dBm at the fast corners. The row ``model_output_p1db`` therefore caught the slip at three corners and not at every corner. With the gain damped for the paddle package, the fault run of the release run reads the model's P1dB under the slip between -2.97 dBm (slow_cold) and -0.80 dBm, so the row now catches it at all five corners.

Overdrive transient stopped at 10.6 GHz
---------------------------------------

The first ``overdrive`` deck stepped at 4 ps and drove the three carriers side by side in one transient. slow_cold then took 22 minutes, and at fast_hot and slow_hot the 10.6 GHz drive stopped on a time step too small at +2 and +1 dBm, in Q2b and Q1a. Each carrier now runs in a transient of its own, with the levels ending at +1 dBm and the step held to 2 ps, which agrees with a 1 ps run within 5 mV of peak Vce. All runs were on the extracted core.

Model fit ran out of evaluations at fast_hot
--------------------------------------------

In run ``build/run_gnd1`` the model bench failed at fast_hot, because the input network fit, which only gives the joint fit its starting point, stopped at its evaluation limit. The starting fits may now stop there, and only the joint fit must converge. The bench then passed at fast_hot with a P1dB difference of 0.05 dB in the ``.ci/run`` of commit 6499754.

Fault builds raced in the temporary folder
------------------------------------------

The project's CI failed on commit 0a6cf5b because the build of the planted reference slip stopped at the Makefile line that runs ``layout/npn.py``, while the same build had passed on this machine. The sign-off builds both planted faults at once, each in its own copy, and the kit's PCell library writes its preprocessed modules under fixed names in the shared temporary folder and deletes them after import. When two drawings start together, one deletes a file that the other still reads. The script now gives the library a temporary folder of its own. ``tests/test_layout.py`` starts eight drawings at once and needs each to write both cells. Against the old script it failed in five tries out of five, and with four drawings at once in one try out of five.

Split ground failed with the substrate counted
----------------------------------------------

The design review of the drawn core and its package measured the split ground of "Unstable with the ground bond wires in place" again with the substrate counted as one node. The substrate is tied to the output side, so the input pad's 60 fF, the input choke's end capacitance and the base wiring reach the output-side ground, and each input-side ground pad has 60 fF to the substrate as well. Counted that way, K fell to 0.10 at fast_cold near 27 GHz and stayed below 1 at every corner. More output-side bonds, a substrate pin of its own and damping alone left K at 0.94 or less. The split was not built. GND is one pin on an exposed paddle, as the next note describes.

Paddle package and damping above the band
-----------------------------------------

Every bench now carries the paddle package of ``bench/fixture.sp``: 16 down-bonds of 0.25 nH and 0.1 ohm from the die's ground to the paddle, four a side and coupled within a side (k 0.28, 0.16 and 0.11), and 5 pH and 0.01 ohm from the paddle to the board. The 0.1 nH of the four old ground bond wires falls to about 35 pH shared, but that still closes the loop around both stages above the band, so the gain there is damped as well. Ce1, which lifted stage one's gain toward 10.6 GHz, is gone, RL1 is 40 ohm instead of 70 ohm, and a resistor RI in series with CI (``ip/interstage.sp``) loads stage one at high frequency.

The first extracted runs with RI at 30 ohm met K, S11 and S22, but left S21 of the high range at 9.09 dB at slow_hot, only 0.09 dB above its 9 dB limit. On the schematic the same network gave at least 10.8 dB, so the extracted wiring takes about 1.7 dB more from the top of the band. RI is now 15 ohm. In the release run on the extracted core, S21 of the high range is at least 10.57 dB and of the low range at least 8.22 dB, S11 is at most -9.79 dB and S22 at most -8.18 dB, and K is at least 1.33 from 0.1 to 30 GHz and at least 1.29 from 30 to 50 GHz. The damping costs output P1dB (1.47 dBm least, at fast_cold, against 2.72 dBm before) and burst gain (12.62 dB least, at slow_hot, against 17.74 dB before), and both rows keep their margins.

Power-up overshoot after the hold-off
-------------------------------------

With the hold-off in place, ``bias_step`` on the extracted core gave a stage-two overshoot of 12.4 % at power-up at fast_cold, over the 10 % limit. Before, the stage-two loop started from wherever leakage had left it. Now it starts fully off, and stage two turns on abruptly about 35 ns after IREF. The schematic showed 8.8 % at the same corner.

These changes were tried on the schematic at fast_cold with ``signoff sim --schematic``.

#. A larger capacitor on the hold-off gate, to slow the release, left the overshoot as it was.
#. Rfilt at 4 kohm gave 6.5 %, but ``range_ratio`` then read 0.576 at slow_hot, close to its 0.6 limit.
#. Cmiller2 at 6 pF gave 7.7 %.
#. Rsrc2 at 4 and 5 kohm gave 6.7 % and 6.2 %.
#. Rzero2 at 1.5 and 2 kohm gave 6.2 % and 7.3 %.

Rzero2 at 1.5 kohm with Rsrc2 at 4 kohm, and the other pairs tried, stayed near 6.2 %, where stage one's own power-up overshoot of about 6 % sets the figure. Rzero2 is now 1.5 kohm, which needs no change of the layout beyond a longer meander. On the extracted core the worst overshoot is 7.10 % at fast_cold, and 4.74 %, 3.20 %, 2.76 % and 1.10 % at fast_hot, slow_cold, tt and slow_hot. The release run, which prints every 50 ps, reads 7.18 % at fast_cold.

Overdrive levels below the answer
---------------------------------

With the gain damped, no level of ``overdrive`` up to +1 dBm took an npn13G2 past 1.6 V (1.44 V at most at tt), so ``max_input`` had no value at any corner in the first whole run, and the row failed. The levels now run from -3 dBm, the row's own limit, to +13 dBm in 2 dB steps. The transient keeps its 2 ps step and stopped nowhere, and every corner crosses 1.6 V within the levels.

To save CI time the top level was later dropped, so that the levels stopped at +11 dBm, since some carrier passes 1.6 V by +9 dBm at every corner. In the ``.ci/run`` of commit e3dcd30, ngspice then stopped at fast_hot during the 10.6 GHz transient with "malloc(): unaligned fastbin chunk detected" and exit code -6, and ``max_input`` had no value there. The same deck with the +13 dBm level had passed at fast_hot in three runs, so the levels reach +13 dBm again. The crash lies inside ngspice, and it was not reproduced or reduced further.

Sign-off over its time budget
-----------------------------

The first whole ``signoff run signoff/nunap.toml`` with the paddle package took 1778 s on 8 cores, 1581 s of it in the benches, with the planted faults after. That leaves no room for the 25 minutes that CI may take. The two P1dB benches used about 5400 of the 10,600 CPU seconds that the ngspice decks took outside the model bench, because each of their 15 and 5 runs held every drive level for 30 ns. With 15 ns the output P1dB moved by at most 0.007 dB (1.939 against 1.946 dBm at slow_cold and 1.472 against 1.476 dBm at fast_cold, extracted core), and ``p1db_settle`` read at most 0.0011 dB against its 0.05 dB limit, so the levels are now 15 ns long. The burst bench now steps at 4 ps instead of 2 ps, which moved its gain by 0.002 dB at tt and slow_hot. The sign-off starts its runs in the order of the rows, so the own rows of the longest benches (``max_input``, ``op1db_low``, ``power_down``) now come first among the own rows, and pytest and the core's sign-off run beside the driver's in ``make test``. The ``.ci/run`` on a clean clone of commit 5795cfb then took 1382 s, 1159 s of it in the driver's benches, and that of commit c12b6d2, with the burst step, took 1433 s. The run of commit 60fcf3a, whose circuits and benches equal those of c12b6d2, then took 1509 s, over the 25 minutes, so the time of one tree varies by several percent here. ``bias_step`` and ``power`` now print every 50 ps instead of 20 ps, which moved only the overshoot at fast_cold (7.10 to 7.18 %), which saves an estimated 900 CPU seconds a run. The overdrive bench is now the longest run, up to 580 s a corner, and it starts only after the locked rows' runs. The ``.ci/run`` of commit 45992f5 took 1251 s. The rppd design added the band-edge rows, the crossing configuration and longer P1dB levels, and the shorter P1dB drive and one overdrive bench a carrier paid for them. The ``.ci/run`` of commit 6dbf51c took 1096 s, 943 s of it in the driver's benches.

Slow devices with fast passives at -40 C
----------------------------------------

``make crossings`` on commit 5795cfb, on the extracted core with the paddle package, met every binding row at five of the six crossings. With slow devices, fast passives and 1.71 V at -40 C, the high-range S21 fell to 8.73 dB and the output P1dB to -0.04 dBm, against 9 dB and 0 dBm. Fast rsil is about 14 % low and falls further with cold, so RL1 and RT, both rsil, took gain and output swing from the slow npn13G2 at the same time, and the damping of the paddle package had spent the excess gain that used to cover it. The loads are now rppd and stage two is stronger (the next notes), and ``make crossings`` on commit 99ec70b reads 11.10 dB and 4.42 dBm at that crossing. ``signoff/crossing.toml`` holds ``gain_high`` and ``op1db_high`` there in CI.

Loads and mirror resistors in rppd
----------------------------------

rsil loses about 20 % of its value from 27 C to -40 C (3100 ppm/K), on top of its fast corner. That takes gain and output swing from RL1 and RT, and it moves the mirror ratios, which is why the crossing above missed. rppd holds its value within about 1 % over the same range. RL1, RI, Re1, the four Re2, RT, the reference emitter resistors (Reref1, Recopy, Reref2, Rerefl, Rek1, Rek2a, Rek2b) and the cascode-base collector resistors (Rck1, Rck2a, Rck2b) are now rppd. A short rppd carries a large share of contact resistance, whose temperature coefficient is -950 ppm/K, so each emitter resistor has the length of its reference partner and a width in the ratio of the currents. Re1 is 30 times the width of Reref1 and Re2 eight times that of Reref2, both at the same length. A small deck of the kit's rppd model read 24.0 ohm for one Re2 half and 95.7 ohm for Reref2 at 27 C, 24.3 and 96.8 ohm at -40 C.

The wide rppd resistors did not fit the slots of the rsil meanders that they replaced. Re1 and each Re2 are now two halves of half the width, drawn one above the other with their inner heads on the emitter and their outer heads on the ground rail, and netlisted as one device with ``m=2``. RI, 14 um wide, moved below the stage-one collector strap. Each Rck keeps the 3.2 um slot of its meander, so the bias row did not move. Magic's extraction rounds lengths to 10 nm (0.825 um became 0.83 um), so every rppd length is now on that grid. Magic also writes rppd without EXTBlock, which the kit's PCell draws over the whole pSD of the resistor, so ``layout/extblock.py`` copies the pSD of every rppd cell onto EXTBlock after Magic has written the GDS. DRC and LVS of ``signoff/core.toml`` pass.

Low-range power with the stronger output stage
----------------------------------------------

With stage two near 19.7 mA and Rerefl 5 % under Reref2, ``power`` at tt on the schematic read 46.15 mW in the high range and 28.32 mW in the low range, where 27 mW leaves room for the 2.4 mW that the mismatch samples add. A smaller Rerefl lets QR2L take more of the reference. With Recopy trimming stage two to 19.4 mA and Rerefl at 62 ohm, chosen in an operating-point deck of the schematic, the low range read 26.83 mW on the extracted core. The range ratio then read 0.461 at tt and 0.420 at its worst mismatch sample (``signoff sim`` of ``power`` and ``bias_step`` with 10 samples on commit 9475c97), 0.02 from its 0.4 limit. Recopy at 595 ohm now sets stage two at 18.8 mA, and Rerefl at 75 ohm gives a ratio of 0.477 at tt and at least 0.437 over the samples, with 44.47 mW and 26.80 mW at tt and at most 28.46 mW in the low range over the samples (the same run on commit bac9f6b).

Flatness with the stronger output stage
---------------------------------------

With the rppd loads and RT at 70 ohm, ``sp_high`` on the extracted core of commit 6a504d8 read a flatness of 0.92 dB at tt and 1.05 dB at fast_hot, over the stretch row's 1 dB. The least S21 sits at the 3.1 GHz edge, where L2 still shunts the collector. CC at about 4 pF instead of 3 pF made it worse (1.10 dB at fast_hot). L2 at 3.9 nH instead of 3.3 nH gave 0.85 dB at fast_hot, 0.74 dB at tt and at most 0.78 dB at the slow corners, with K and S22 held and the output P1dB at slow_hot unchanged at 3.97 dBm. L2 is now 3.9 nH. It drops about 0.17 V at 18.8 mA.

P1dB drive too short for the stronger stage
-------------------------------------------

The stronger output stage compresses later. On the extracted core of commit 6a504d8 the input P1dB at 6.5 GHz moved to -7.7 dBm at slow_cold, and at 3.1 GHz the P1dB deck's top level of -7 dBm compressed the core of the release by only 0.68 to 1.04 dB, so the post-processor would have found no 1 dB point at most corners. The drive, now shared by every P1dB bench in ``bench/p1db_drive.sp``, keeps -28 dBm as the gain reference and then steps from -13 to -1 dBm in 2 dB steps, 12 ns a level after a 5 ns lead, 101 ns in all against 140 ns. On the extracted core of the release, run side by side with the old deck at the five corners, the output P1dB moved by at most 0.013 dB and ``settle_db`` read at most 0.0042 dB, and the seven runs took 694 s against 841 s. The -15 dBm level was dropped as well, since no run compressed more than 0.74 dB at -13 dBm. The post-processor now refuses a P1dB that it would have to interpolate from the gain reference level. The model bench reads the same levels from the deck, with its own 7 ns holds, so it compresses the model and the transistors as far as the P1dB benches do.

Overdrive carriers in one deck
------------------------------

The overdrive bench ran its three carriers one after another in one ngspice run of about 300 s at tt, and it was the last run of the sign-off to end. It is now three benches, ``overdrive_3g1``, ``overdrive_6g5`` and ``overdrive_10g6``, which share ``bench/overdrive_body.sp`` and each have their own ``max_input`` row, so that the sign-off runs them side by side. At tt on the extracted core of the release they took 89, 106 and 117 s and gave +5, +9 and +11 dBm, where the old bench gave +5 dBm for all three. The 6.5 GHz waveforms equal the old deck's first carrier to four digits. At the lowest level the old deck read 1.391 V at 3.1 GHz where the new one reads 1.270 V, and 1.332 V against 1.295 V at 10.6 GHz, with higher levels within 0.013 V. The old deck ran those carriers second and third in the same ngspice session, and the cause of the difference was not looked into.

Range step rang after the rppd mirror
-------------------------------------

With the rppd mirror, ``bias_step`` on the extracted core read 9.2 % at fast_hot and 9.7 % with fast devices at 1.71 V and 85 C, against the 10 % limit. The largest overshoot came from the step from the low to the high range, where QR2L turns off and the whole reference moves into QR2. The schematic read only 2.8 % at fast_hot, so the trials were run on the extracted netlist of that run with one value changed each. Rzero2 at 1 kohm gave 0.09 % on that step and Rsrc2 at 4 kohm 2.8 %, while Cmiller2 at 6 pF gave 9.1 % and Rzero2 at 2 kohm 23 %. At fast_cold the power-up of stage one sets the figure (7.63 %), and none of the changes moved it. Rzero2 is now 1.2 kohm, with which the range step settles with 0.76 % at fast_hot and the stage-two power-up at fast_cold reads 5.2 %. The five corners then read at most 7.63 % (fast_cold, stage one at power-up) and the crossing at 1.71 V and 85 C 2.98 %.

Output P1dB at slow devices with fast passives at 85 C
------------------------------------------------------

With RT at 70 ohm, ``make crossings`` on commit 6c0960d read an output P1dB of 2.63 dBm at 6.5 GHz with slow devices, fast passives and 1.71 V at 85 C, and ``signoff sim`` of ``p1db_high_10g6`` at that crossing read 1.34 dBm, against the margin targets of 3 dBm and 2 dBm. Fast rppd is 10 % low, and RT takes that share of the swing. Three values of RT were run at that crossing on the extracted core.

#. RT at 70 ohm gave 2.63 dBm at 6.5 GHz and 1.34 dBm at 10.6 GHz.
#. RT at 80 ohm gave 3.09 dBm and 1.85 dBm, with S22 at -9.15 dB at slow_hot.
#. RT at 90 ohm gave 3.46 dBm and 2.25 dBm, but S22 rose to -8.39 dB at slow_hot, over the -9 dB target.

RT is now 80 ohm. The 10.6 GHz target of 2 dBm at that crossing stays missed, with 1.85 dBm as its best figure. The locked limit of 0 dBm is met there, and every corner meets the 2 dBm target (2.92 dBm at slow_hot is the least, ``doc/band_edge.rst``). RT at 80 ohm also lowers Rollett K, so the paddle sweep now holds every row up to 10 pH only, where K of the high range is 1.19 at fast_cold, and at 20 pH it falls to 0.96.

The band-edge benches were then run at all six crossings and over 10 mismatch samples at slow_hot on commit 665fe45 (``signoff sim`` of ``p1db_high_3g1`` and ``p1db_high_10g6``, extracted core). With fast devices and slow passives at -40 C the peak Vce at 10.6 GHz reads 1.505 V on Q2b_1, over the 1.5 V target and under the 1.6 V limit. The peak Vce is read over the first level that compresses 1 dB, and with 2 dB between levels it jumps with the level that the 1 dB point falls in. The same run read 1.454 V with RT at 70 ohm and 1.469 V with RT at 90 ohm, so none of the three values of RT meets every target at once, and RT stays at 80 ohm with 1.505 V as the best figure that keeps the other targets. Every other band-edge figure at the crossings and over the samples meets its target.

With the protection, RT at 67 ohm for S22 ("Output match on the extracted core" below) and the damper on IREF, ``signoff sim`` of ``p1db_high_10g6`` with ``crossings/nunap.toml`` on commit ab499bc reads 0.75 dBm with slow devices and fast passives at 85 C, over the 0 dBm limit and under the 2 dBm target, and 1.85 dBm at slow_hot. The peak Vce with fast devices and slow passives at -40 C is now 1.485 V, under the 1.5 V target. The three values of RT tried in "Output match on the extracted core" are the attempts on this target for the protected driver.

Crossings lost the drawn core
-----------------------------

The first ``make crossings`` on the design with RT at 80 ohm ran beside ``make band-edge``, and every ``p1db_high`` and ``power`` run of the crossings stopped with "there is no file build/layout/core.gds". The ``layout`` target removes the GDS before Magic draws it again, and the band-edge target redrew it while the crossings started their runs. Run the make targets that draw the core one after another, or draw it once before you start them side by side. The crossings were run again with the GDS in place.

Planted reference slip no longer caught by the model
----------------------------------------------------

In the ``.ci/run`` of commit eb6a178 every row was met, but the planted fault ``tests/faults/wrong_reference.patch`` was not caught. With stage two at 18.8 mA and the rppd loads, the slip lowers the model's own P1dB only to between 0.005 dBm (slow_hot) and 1.15 dBm, still above the 0 dBm of ``model_output_p1db``. On the extracted core with the slip, ``p1db_high_10g6`` reads -1.24 dBm at slow_hot and ``p1db_high`` -0.14 dBm, so the fault entry now names ``op1db_high_10g6``, which runs at slow_hot alone and fails by the wider margin.

Model curves short of 6 dB
--------------------------

``make datasheet`` from the run of commit a16bcde refused to write the datasheet, because the model's high-range curve at 3.1 GHz, which ran to +2 dBm, reached only 5.68 dB of compression at tt, and the datasheet plots each curve out past 6 dB. The stronger output stage compresses later. The curves now run to +6 dBm, and at tt every curve passes 9 dB. The model's figures did not move (``model_op1db`` 0.081 dB at tt before and after).

Reverse bias on Q1a in a negative RFIN discharge
------------------------------------------------

With the kit's diodes at RFIN and no other change, a negative discharge into RFIN took the pad to about -8.7 V with the kit's diode models, and C1 with C2 coupled about a quarter of that onto base1, whose only DC path runs through Riso and the bias line. Q1a then saw 1.55 V of reverse base-emitter voltage at slow_hot even with a grounded-gate sg13_hv_nmos of 4 um on base1 (a discharge deck of ``bench/esd_rfin.sp`` around the extracted core of the release, with the new blocks from their schematics). Its drain junction is the diode that holds base1, so its width sets the voltage. A second device of 16 um read 1.09 V and one of 36 um 0.95 V, and ``XMbase1`` in ``ip/core.sp`` is now 36 um in three fingers (1.00 V at slow_hot in the same deck). It adds about 10 fF of drain junction to base1, which the input retune below covers.

Clamp released during the tail of a discharge
---------------------------------------------

The first discharge decks ran for 600 ns and read VCC at the die at its end, still rising. The trigger's RC of about 0.7 us lets the clamp go while the 150 ns tail of the discharge still flows, and VCC then peaks a second time near 0.7 us (3.75 V at slow_hot into VCC, against 3.56 V at the first edge). The benches now run to 1.5 us, so that this second peak is read. A trigger resistor of twice the kit's length removed the second peak, but it also fired the clamp on a 1 us supply ramp, with 0.36 A peak at tt and 0.32 A at slow_cold, so the trigger keeps the kit's RC.

Die side of IREF and RANGE over the 4 V target
----------------------------------------------

In a positive discharge into IREF or RANGE the die side sits one forward drop of the secondary diode above VCC at the die, 4.36 V into IREF and 4.50 V into RANGE at slow_hot in the discharge decks above, against the 4 V target and under the 5.1 V limit. Three changes were run at slow_hot.

#. A series resistor of 560 ohm instead of 290 ohm gave 4.22 V and 4.48 V, and costs another 58 mV of IREF headroom.
#. The kit's 4 kV diodes as the secondary pair gave 4.24 V and 4.48 V.
#. A trigger resistor of twice the length gave 4.36 V and 4.39 V, but fired the clamp on a 1 us supply ramp (note above).

With the 560 ohm resistor and the longer trigger together the figures were 4.22 V and 4.25 V. None reaches 4 V, so the design keeps 290 ohm, the 2 kV secondaries and the kit's trigger, and the target stays missed with 4.22 V as its best figure.

In the discharge benches at the five corners on the extracted core of the release, the die side reads at most 4.35 V in a discharge into IREF (slow_hot) and 4.56 V in a discharge into RANGE (slow_cold).

Clamp and diode currents read as charging current
-------------------------------------------------

The first P1dB runs with the protection read 1.3 mA of peak clamp current and 1.4 mA of peak pad diode current, against the 100 uA row and the tens of uA expected. Both junctions charge and discharge with the RF swing in every period, and a device's terminal current includes that charge. The clamp's current is now its largest mean over ten carrier periods and the diodes' current their mean over the read window of the P1dB level, so that only the current that the junctions conduct remains (``nunap.compression.clamp_current`` and ``diode_current``).

Output match on the extracted core
----------------------------------

With the kit's diodes at both RF pads and the output match drawn at the end of the collector strap, ``sp_high`` on the extracted core read S22 of -6.97 dB at tt and -6.41 dB at slow_hot, over the -7 dB limit, and S11 of -7.93 dB at fast_cold. The drawn match adds 57 fF on the collector and 29 fF on the pad side of CC, most of it the plate of CC, beside the 50 fF of diodes and the 60 fF pad, and S22 at 10.6 GHz moves about 0.05 dB for each fF there. A sweep of the extracted netlist with the values of the match, L2, R1, C1 and L1 changed in place (CC's plate scaled with its area) picked RT of 67 ohm, CT of 5.4 pF, CC of 2.4 pF, L2 of 3 nH, R1 of 67 ohm, C1 of 2.7 pF and L1 of 3.8 nH. At tt, slow_hot and fast_cold that sweep read S11 at most -8.87 dB, S22 at most -8.19 dB and S21 at least 11.65 dB (high) and 9.30 dB (low).

The lower RT costs output power at the top of the band. In stepped-drive decks of the same extracted netlist at slow_hot, the 10.6 GHz output P1dB reads 1.90 dBm with the new values and 2.26 dBm with the release's match, and the 6.5 GHz P1dB 3.38 dBm with the new values. The sweep found S22 at best -8.45 dB with RT at 60 ohm and -8.04 dB with RT at 80 ohm. In decks of the release's extracted core with a match from its schematic, RT at 60 ohm gave a 10.6 GHz P1dB of 1.63 dBm and RT at 80 ohm 2.60 dBm at slow_hot. No value of RT meets the S22 target of -9 dB and the 10.6 GHz P1dB target of 2 dBm at once, so RT sits between them.

With CC at 2.4 pF, abs(delta) of the high range near 0.25 GHz read 0.9936 at fast_hot on the extracted core, close to its 0.999 limit, since CC and L2 leave little loss in the output at the bottom of the sweep. CC is drawn at 3 pF again, which read about 0.991 in the same kind of deck for the same S22, and the release run reads at most 0.989 (fast_hot).

Clamp fingers doubled the bench time
------------------------------------

The first drawn clamp had two rows of 180 fingers of 8.8 um. Magic extracts every finger as a device of its own, so the core grew from 126 to 563 MOS devices, and a ``p1db_high`` run at tt took 8 minutes instead of about 4. The same deck with the clamp's fingers merged into one device a row took half the time of the extracted one (82 s against 161 s for 41 ns). The clamp is now two rows of 24 fingers of 66 um, the inverter has 10 and 4 fingers, the trigger capacitor 2 and the base clamp 3, all with the same total widths, and ``signoff extract signoff/core.toml core`` writes 193 MOS devices.

Clamp straps for the discharge current
--------------------------------------

The rows are turned, so that their fingers run along the strip below the ground bus, which became 32.5 um deep instead of 43.6 um. In a discharge of 1.33 A each finger carries about 28 mA, and an inner strip of a 66 um finger carries about 56 mA, too much for its 0.2 um of Metal2 along that length. Teeth of Metal3 and Metal4, 2 um wide at a pitch of 2.9 um, therefore cross each row and take every strip of their own net through four Via2 cuts. No strip carries current further than 2.9 um, and each tooth carries about 60 mA.

The straps were computed by hand from the drawn GDS. The cuts were counted in it, and the resistances are those of the kit's typical ITF file (TopMetal2 0.011, TopMetal1 0.018 and Metal2 to Metal5 0.088 ohm/sq, Via1 to Via4 9 ohm, TopVia1 2.2 ohm and TopVia2 1.1 ohm a cut). A tooth that collects current evenly along its length was counted with half its resistance, and so was the TopMetal2 plane, which spreads the current from the VCC pin along the VCC band.

.. list-table::
   :header-rows: 1

   * - Strap
     - Part
     - Resistance (ohm)
   * - VCC pin to drain strips
     - TopMetal2 plane, 134 by 29.9 um
     - 0.025
   * -
     - 136 TopVia2, 640 TopVia1, 2240 Via4 and 2328 Via3 cuts in the VCC band
     - 0.019
   * -
     - 22 VCC teeth
     - 0.013
   * -
     - 1056 Via2 cuts onto the drain strips
     - 0.009
   * -
     - total
     - 0.066
   * - Source strips to the ground plane
     - 1248 Via2 cuts onto the source strips
     - 0.007
   * -
     - 24 GND teeth into the ground bus
     - 0.011
   * -
     - 1080 Via3, 837 Via4 and 318 TopVia1 cuts up to the TopMetal1 plane
     - 0.026
   * -
     - total
     - 0.045

The Metal1 and Metal2 of the strips add about 0.5 mOhm. The ground bus from the clamp to the ``vss`` pin label, about 0.4 ohm in Metal2 to Metal4, is not counted in the ground strap.

Stage-one overshoot with the IREF pin's capacitance
---------------------------------------------------

With the pads and the ESD diodes at IREF, ``bias_step`` on the extracted core read 23.7 % of stage-one overshoot at power-up at fast_cold and 14.6 to 17.8 % at tt, slow_cold and fast_hot, against the 10 % limit, and the crossings up to 25.5 %. The release had no pad at IREF in its netlist. The same deck with IREF wired straight to the core read 8.6 %, with the pad alone 10.6 % and with one pair of diodes 16.5 %, so the node's capacitance (about 250 fF in all) set the overshoot, and the 290 ohm in series did not isolate it at the loop's frequencies. The IREF node is the input of the stage-one loop, where Rzero1 (10 kohm) separates it from Cmiller1, so its capacitance made a pole near 80 MHz, close to the loop's crossover. A lower Rzero1 (3 and 5 kohm) and a larger Rzero1 (15 kohm) made the power-up worse (45 to 81 %), and Cmiller1 at 12 pF brought it only to 11.3 %. A damper from the IREF node to GND held it (10 kohm with 3 pF gave 4.5 %, 15 kohm with 2 pF at most 5.4 % over the five corners, as ideal elements in the same deck). ``XRsnub`` (15 kohm of rppd) and ``XCsnub`` (2 pF) in ``ip/bias.sp`` now sit in the free corner of the core above the output match, and the extracted core reads at most 6.02 % (fast_cold).

Discharge rows refused for a supply the deck never uses
-------------------------------------------------------

The first ``.ci/run`` of the protection step ended in SIGNOFF FAIL. The sign-off refused every discharge row, because the corners set ``vdd`` and the discharge decks never use it, and the planted fault ``shorted_trigger`` then counted as caught by nothing, since ``esd_vcc_vcc`` already failed without it. In a discharge the part is unpowered, so no supply belongs in these decks. Each discharge row now says so in its ``reason``, and the corner sets only the models and the temperature there.

Planted clamp fault gave no figure
----------------------------------

The same run did not count the planted shorted trigger as caught. Without the clamp, VCC at the die runs far over its rating in a discharge into VCC, and the transient stopped on a time step too small, so ``esd_vcc_vcc`` had no value, and a row without a value does not turn from pass to fail. The discharge benches now stop a discharge where VCC at the die passes 7 V and say so in their log. With the fault, ``signoff sim`` of ``esd_vcc`` on a patched copy reads 7.05 to 7.44 V over the five corners. Without it, VCC stays under 3.7 V and no discharge stops early.

Discharge into IREF stopped at slow_hot
---------------------------------------

In the same run the positive discharge into IREF at slow_hot stopped at 7.2 ns on a time step too small, at QK2b of the bias generator, whose nodes float while the part is unpowered. With ``rshunt=1e12`` in ``bench/esd_body.sp``, which ties every node to GND through 1 Tohm, it runs to the end. A larger ``gmin`` of 1e-11 and the trapezoidal method each gave the same figures within 0.5 mV (4.354 V on the die side of IREF), so the shunt does not move the result.

K above 30 GHz under the 1.2 target
-----------------------------------

With the kit's diodes at both RF pads, Rollett K of the high range from 30 to 50 GHz read about 1.16 at tt, against the target of 1.2 and the limit of 1.001, in sp decks of the extracted netlist of an earlier cut of the protected core, with each change made in place. The same deck read 1.278 without the pad diodes and 1.206 with no path from the paddle to the board, so the diodes' capacitance and the package ground set the figure. Three changes to the damping were run. RI at twice its length gave 1.173, RL1 at 34 ohm gave 1.163 and the cascode base resistors at twice their length gave 1.183. None reached 1.2, so the design keeps its damping. In the release run K from 30 to 50 GHz is at least 1.12 (fast_hot), and the target stays missed.

Sign-off time with the protection
---------------------------------

The same run took 40 minutes on 8 cores, 2081 s of it in the driver's benches, against 18 minutes for the release before the protection. A ``p1db_high`` deck at tt, run alone in ngspice on an idle machine, took 192 s against 133 s for the same deck on the release before. Without the clamp's 48 fingers it took 161 s, without the pad diodes 190 s and without any MOS device 93 s, so the PSP models of the clamp and of the bias generator's mirrors set most of the time. The discharge and ramp benches added 30 short runs. With KLU as ngspice's linear solver the same deck took 100 s and gave the same P1dB, Vce, AM-PM and clamp current to five digits, so every configuration now sets ``options = "klu"``. The ``.ci/run`` of the release took 1196 s on 8 cores, 1023 s of it in the driver's benches.

Overdrive at 10.6 GHz stopped at slow_cold
------------------------------------------

In the same run ``overdrive_10g6`` at slow_cold stopped on a time step too small at 37.5 ns, at Q1a, under the heaviest drive. With KLU the same deck runs to its end and reads 11 dBm for ``max_input_10g6``. The bench is otherwise unchanged, so a later change of solver or model must watch this run.

Supply ramp stopped at a crossing
---------------------------------

``make crossings`` on commit 4c962df found no figure for ``supply_ramp`` with fast devices and slow passives at 85 C. The 1 us ramp stopped on a time step too small at 0.53 us, at Q2b of stage two, while the driver woke up. The deck now solves with gear. On the same netlist the default method with ``rshunt=1e12`` still stopped, and gear alone and gear with ``reltol=1e-4`` both ran to the end and gave the same clamp current (0.0046 uA) and settling (0.0027 %).

High-range gain at the held crossing under the 10.5 dB target
-------------------------------------------------------------

The release run reads ``gain_high`` of 10.15 dB in ``signoff/crossing.toml``, with slow devices and fast passives at 1.71 V and -40 C, over the 9 dB limit and under the 10.5 dB target of the protection step. Fast rppd is low there, so RL1 and RT both take less of the signal. Three changes were run in sp decks of that run's extracted netlist, each made in place.

#. RL1 at 44 ohm instead of 40 ohm gave 10.54 dB there. In the same decks at the five corners it moved S11 of the high range at fast_cold from -8.75 dB to -8.65 dB and the flatness at slow_hot from 1.34 dB to 1.44 dB, both further from their aims.
#. RI at 10 ohm instead of 15 ohm gave 10.39 dB.
#. RT at 80 ohm instead of 67 ohm gave 10.79 dB, but S22 rose to -7.93 dB there.

None meets the gain target without moving another figure further from its own, and the first change was not carried through the layout and the other benches, so the design keeps RL1 at 40 ohm and the target stays missed with 10.15 dB as its figure.

Bias loop overshoot with capacitance on IREF
--------------------------------------------

``bias_step`` put nothing on the IREF pin, read each final value 100 ns after its edge, just before the next step, and never turned IREF on after a power-down. Its turn-on figures were read against currents that were still moving, so the 83.4 ns (tt) and 94.7 ns (slow_hot) of turn-on settling that the datasheet gave were too short. The bench now holds IREF on for 1 us before its RANGE step and every later step for 0.5 us, and ``bias_restart`` drives the pin from 200 uA alone, with no resistor across it, and turns IREF on again after 2 us at zero. Both solve with gear under a 0.5 ns step limit. Gear read 5.21 % against 5.24 % from a trapezoidal run at a fixed 50 ps step at fast_cold, where the trapezoidal rule under the same limit read 5.95 % and stopped on a time step too small at fast_hot, and a 2 ns limit put a false peak on the stage-one turn-on.

On the extracted core of commit fe43ef7, with the final benches in ngspice decks of the same netlist, ``bias_step`` read 68.2 %, 88.3 % and 75.5 % of overshoot at tt with 2, 5 and 20 pF from the pin to GND, and ``bias_restart`` 23.1 % at tt and 35.7 % at fast_cold with no capacitance, against the 10 % limit. The IREF pin was QR1's collector and MN1's gate, the input node of the stage-one loop, so whatever the source put on the pin moved the loop's second pole near its crossover. The damper ``XRsnub`` and ``XCsnub`` had been sized for the pad's own 250 fF with 100 kohm across the source. A source with no resistor across it also left the pin near 0.34 V after a power-down, so the loop started from another state.

IREF now enters an NMOS diode (``XMNin``) whose mirror (``XMNout``) feeds a PMOS diode (``XMPin``), and ``XMPout`` delivers the current onto the stage-one reference collector ``ref1``, which only the core's own devices load. The damper stays on ``ref1``. The runs below are ngspice decks of the extracted netlist of fe43ef7 with the new devices added in place, read with the final benches.

#. The mirror alone, with the damper and no hold-off on ``ref1``, read 20.8 % at tt and 23.2 % at fast_cold in ``bias_restart``. While IREF is zero nothing holds ``ref1``, so MPout's leakage decides where the loop starts. ``XMHold1`` now holds ``ref1`` at GND from the same hold-off that holds the stage-two reference, and ``XMHsense`` senses the pin.
#. With the hold-off, no damper and an RC of 52 kohm on the gates of MNout, ``bias_step`` read at most 5.2 % at fast_cold, and with twice that filter 0.23 %. The filtered gate must first climb to its threshold, so with the first filter stage two reached 90 % of its current 103 ns after IREF at tt, against 67 ns in the design kept below, and with the second it stayed off through the read window of ``burst``, 110 to 120 ns after IREF. Without the filter and without the damper the turn-on read 21.3 % at fast_cold, where the reference charges ``ref1`` to the rail before the line can follow. Cmiller1 at 12 pF brought that to 8.6 %, and other pairs of Cmiller1 and Rzero1 read 13 to 134 %.
#. With the hold-off, the damper and no filter, the worst read 6.4 % at fast_cold, on the step of IREF from 200 to 150 uA. Other dampers from 10 to 40 kohm and from 1.5 to 4 pF read 5.2 to 6.5 % there, and 10 kohm with 2 pF 13.4 %, so the damper keeps its sizes. The mirror devices are 1 um long, since 2 um devices with their fourfold gate capacitance held stage two 8 ns later at slow_hot.
#. With 1 um devices the mirror's gain fell 4.6 % at slow_cold, where MNout and MPout see much less drain voltage than their diodes. ``XRlevel_n`` (1.1 kohm) and ``XRlevel_p`` (1.6 kohm) move the diodes' drains towards those of their outputs, and the stage-one current is now within -2.7 % at the slow corners and +1.8 % at the fast corners of what it was before the mirror.

The own rows ``bias_overshoot_pin`` (2, 5 and 20 pF on the pin with the source of every bench) and ``bias_overshoot_restart`` (200 uA alone, with no capacitance and with 20 pF) hold the limit of ``bias_overshoot`` at the five corners, and ``mirror_headroom`` holds ``ref1`` at least 0.3 V under VCC, so that MPout stays saturated.

In the release run, the ``.ci/run`` on a clean clone of commit ea6ef78 on the extracted core, ``bias_overshoot`` reads at most 6.41 %, ``bias_overshoot_pin`` 7.86 % (with 5 pF) and ``bias_overshoot_restart`` 4.49 %, all at fast_cold, and ``mirror_headroom`` at least 0.478 V at slow_cold. Both stage currents settle within 1 % of their final values at most 207 ns after IREF turns on with no capacitance on the pin (slow_cold) and 368 ns with 20 pF (slow_hot). The same run reads 1.65 dBm for ``op1db_high_10g6`` at slow_hot, against 1.85 dBm before the mirror, since stage two runs about 2.7 % lower at 1.71 V, and 10.04 dB for ``gain_high`` in ``signoff/crossing.toml``, against 10.15 dB.

The first run of ``supply_ramp`` with the mirror stopped on a time step too small at slow_hot and fast_hot during the 1 us ramp, at Q2b of stage two. With ``reltol=1e-4`` beside gear it runs to the end at both corners, and at slow_hot it read the same clamp current and settling as a run with a 1 ns step limit (0.000426 uA and 0.00186 %).

With the mirror, ``bias_restart`` could not find its operating point with fast devices and slow passives at 85 C, where every device is off at IREF zero and several nodes float. It now ties every node to GND through 1 Tohm (``rshunt=1e12``), as the discharge benches do. At the five corners the overshoot moved by at most 0.35 points with the ties (4.83 % against 4.49 % at fast_cold with no capacitance on the pin).

Outside CI, ``bias_step``, ``bias_restart`` and ``power`` were run at the six crossings of ``make crossings``, on the circuits of commit af98edf and with ``bias_restart`` as in commit ea6ef78. The overshoot reads at most 5.90 % with the source of every bench, 6.88 % with 5 pF on the pin and 4.29 % from 200 uA alone, all with slow devices and fast passives at -40 C, where ``mirror_headroom`` is least, 0.43 V. Every own row holds there. With fast devices and slow passives at -40 C the low range draws 30.07 mW, over the 30 mW that the specification asks at typical alone, against 28.86 mW in ``make crossings`` on commit 4c962df, mainly because the mirror's own branch draws 0.38 mW at 1.89 V and the mirror runs the stages a little higher at that supply. ``signoff/pending`` lists it. A mirror that turns around half the current would save half of that branch.

On commit 297b12a, whose circuits are those of ea6ef78, ``signoff sim`` of ``p1db_high_10g6`` with ``crossings/nunap.toml`` reads 0.49 dBm with slow devices and fast passives at 85 C, against 0.75 dBm on commit ab499bc. The drop is likely the lower stage-two current at 1.71 V that lowers it at slow_hot, but the stage currents at that crossing were not compared between the two commits. The peak Vce with fast devices and slow passives at -40 C reads 1.4945 V, against 1.485 V, still under the 1.5 V target.

Decoupling plates too close on Metal5
-------------------------------------

The four plates of the VCC decoupling share a Metal5 strap at their right edge, so their bottom plates merge into one shape with three slots. At a step of 30.2 um the slots were 0.25 um wide, under the 0.6 um that M5.f asks beside a line wider than 10 um along a run of more than 10 um. The kit's KLayout deck checks that rule as a separation between the metal and its wide part, which does not measure a slot inside one merged shape, so neither that deck nor the sign-off's DRC reported them. A notch check on the merged Metal5 of the same GDS finds all three.

The plates now step 30.55 um, which opens the slots to 0.6 um, and the strap runs up to 184.6 um. ``signoff run signoff/core.toml`` on the new layout gives an LVS match, 3526 fF of extracted wiring and ``core_gain_high`` of 12.38 dB at tt, 11.95 dB at slow_cold and 12.06 dB at fast_hot, the figures of the release run to the digits that the README gives.
