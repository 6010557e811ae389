Design notes
============

These are the failures met while the first transistor-level cut of Nunap was built, each with its cause and the fix now in ``ip/``. Every run named here is a ``signoff sim`` or ``signoff run`` of ``signoff/nunap.toml`` on the schematic, or an ngspice deck of the same netlist.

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
