.. Template of doc/datasheet.rst. Run make datasheet, or python3 -m nunap.datasheet --run FOLDER,
   which replaces each placeholder in double braces with the figures of one signoff run.

Nunap datasheet
===============

Nunap is a two-range ultra-wideband transmit driver IP for a wireless microcontroller on IHP SG13G2. It covers 3.1 to 10.6 GHz into 50 ohm with two npn13G2 cascode stages and only two inductors, by wideband RLC matching at the input and a multi-level RLC network at the output. In its high range the driver gives at least {{least sp_high.gain_min_db}} dB of gain across the band and an output 1 dB compression point of at least {{least p1db_high.op1db_dbm}} dBm at 6.5 GHz over the corners. The low range halves the stage-two current for short links, where the battery matters more than the output power. At tt the driver draws {{typical power.pdc_high_mw}} mW from VCC in the high range and {{typical power.pdc_low_mw}} mW in the low range, the reference current included.

Every figure on this page comes from the run {{run}} of ``signoff run {{config}}``. Its benches simulate the core (bias generator, stage one, stage two, the output match and the rail clamp) from its {{source all}}, and the chokes, the pads and the kit's ESD diodes from their schematics. Each table and plot says which netlist and which run its figures come from. {{verdict}}

Use in a ranging burst
----------------------

The microcontroller drives Nunap for each ranging burst in four steps.

#. Turn IREF on, from 200 uA with 100 kohm in parallel.
#. Wait for the bias to settle. With no capacitance on IREF, both stage currents are within 1 % of their final values {{greatest bias_step.settle_iref_ns}} ns after IREF turns on at the slowest corner ({{greatest_corner bias_step.settle_iref_ns}}). With 20 pF from the pin to ground this takes {{greatest bias_step.settle_iref_ns@iref_cap_20p}} ns ({{greatest_corner bias_step.settle_iref_ns@iref_cap_20p}}), because the source must first charge the pin to one gate voltage of the input mirror.
#. Send the burst through RFIN.
#. Set IREF to zero after the burst. From 1 us after IREF reaches zero, the driver draws at most {{greatest power_down.pdc_off_uw}} uW from VCC on average and at most {{greatest power_down.pdc_off_peak_uw}} uW at any instant over the corners.

A hold-off in the bias generator keeps both bias loops off while IREF is zero, so the driver stays quiet for as long as IREF stays at zero. The power-down figures cover 50 us after IREF falls, and also 50 us from the DC operating point at IREF zero, which is the state that the driver finds when VCC comes up before IREF.

IREF enters the bias generator through a current mirror, so whatever the source puts on the pin stays outside the bias loops. The overshoot of either stage current stays at or under {{greatest bias_step.overshoot_pct@iref_cap_2p}} % with 2 pF on the pin, {{greatest bias_step.overshoot_pct@iref_cap_5p}} % with 5 pF and {{greatest bias_step.overshoot_pct@iref_cap_20p}} % with 20 pF over the corners. A source of 200 uA with no resistor across it, whose pin floats while IREF is zero, gives at most {{greatest bias_restart.overshoot_pct@iref_cap_0}} % when it turns on, also after 2 us at zero, and {{greatest bias_restart.overshoot_pct@iref_cap_20p}} % with 20 pF on the pin.

Set RANGE low before IREF turns on when the link is short. If you change RANGE while IREF is on, wait {{greatest bias_step.settle_range_ns}} ns before the burst, which is the longest settling after a RANGE change over the corners.

Block diagram
-------------

.. code-block:: text

                  L1 (choke, Q 8)                            VCC             VCC
                  |         |                                 |               |
   RFIN -bond-pad-+- C1 --+--+-- Q1a/Q1b --+-- RI -- CI --+-- Q2a/Q2b x4 --+---- L2 (choke, Q 8)
                  D      R1   (stage one)  RL1           RB2 (stage two)  |
                         |                               |                +-- RT -- CT -- GND
                     cold1 + C2 (behind Riso)           line2             +-- CC --+-- pad -- bond -- RFOUT
                         |_______________________________|                         D
                              bias generator (IREF, RANGE, VCAS1, VCAS2)
   D: the kit's 2 kV diodes to VCC and from GND at every pin, and an RC-triggered clamp from VCC to GND

A wideband RLC band-pass matches the input. It is made of the DC block C1 (2.7 pF), the rsil shunt R1 (67 ohm), the bias choke L1 (3.8 nH) and the AC ground C2. Stage one drives a resistive rppd load RL1 (40 ohm) and reaches stage two through RI (15 ohm) in series with CI (2 pF). RL1 and RI hold the gain down above the band, where the package ground would otherwise close a loop around both stages. Stage two is four cascode cells at 18.8 mA on the collector choke L2 (3 nH). At the output, RT (67 ohm) in series with CT (5.4 pF) terminates the collector in band, and CC (3 pF) couples it through the pad and bond wire. RT, CT and CC are drawn at the end of the collector strap in the core. The bias generator mirrors IREF into both stages, and the RANGE pin switches a second reference device into the stage-two mirror. The loads, the emitter resistors, the termination and the mirror's emitter resistors are rppd, which holds its value from -40 C to 85 C. Every pin carries the kit's ESD diodes, and an RC-triggered clamp guards VCC (see ESD protection).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 30 40

   * - Port
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - 50 ohm, AC coupled
     - RF input
   * - RFOUT
     - output
     - 50 ohm, AC coupled
     - RF output to the antenna
   * - VCC
     - supply
     - 1.71 to 1.89 V
     - the only supply
   * - GND
     - ground
     - 0 V
     - ground, the exposed paddle under the die
   * - IREF
     - input
     - 200 uA from a source with 100 kohm in parallel (189 uA into the pin at tt), pin at least 0.3 V below VCC, up to 20 pF from the pin to ground
     - reference current, zero to power down
   * - RANGE
     - input
     - 0 or VCC, on-chip pull-down
     - 1 selects the high range, 0 or open the low range

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 40

   * - Condition
     - Range
   * - Supply VCC
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Reference current IREF
     - 200 uA from a source with 100 kohm in parallel (189 uA into the pin at tt), with up to 20 pF from the pin to ground
   * - RF source and load
     - 50 ohm
   * - RF pads
     - 60 fF pad and a 0.4 nH, 0.2 ohm bond wire at RFIN and RFOUT, part of the IP's netlist
   * - Supply bonding
     - VCC through two bond wires of 0.4 nH and 0.2 ohm, with 60 fF from each supply pad to the substrate
   * - Ground bonding
     - the die's ground to the exposed paddle through 16 down-bonds of 0.25 nH and 0.1 ohm, four a side at a 160 um pitch
   * - Paddle to board
     - 5 pH and 0.01 ohm from the paddle to the board's ground plane, shared by every ground current

The characteristics below hold with the bonding above, which every bench uses. The down-bonds of one side couple to each other with coupling factors of 0.28, 0.16 and 0.11 for neighbours one, two and three places apart. The benches feed IREF from a 200 uA source with 100 kohm in parallel and RANGE through 1 kohm with 100 ps edges. ``bias_step`` also runs with 2, 5 and 20 pF from the IREF pin to ground, and ``bias_restart`` drives the pin from 200 uA alone, with no capacitance and with 20 pF. The figures hold for the source with 100 kohm in parallel, which puts 189 uA into the pin at tt. With all 200 uA into the pin, as in ``bias_restart``, the stage currents at tt are 6.8 % (stage one) and 5.6 % (stage two) above those of ``bias_step``, and the DC power rises with them. The run covers the corners below, where the resistors, capacitors and HBTs follow the MOS devices and the supply follows the process.

{{table corners}}

Mounting
--------

Mount the die on an exposed paddle that is soldered to the board's ground plane through a dense field of vias, and bond GND to the paddle with four down-bonds on each side of the die. Every ground current of the driver returns through the path from the paddle to the plane, so its inductance sets how much of the output current's return reaches stage one as input signal. A sweep of that inductance on the extracted core at the five corners (``make paddle``, run ``build/paddle/sweep``, written in ``doc/paddle.rst``) meets every S-parameter row of the sign-off up to 10 pH, where Rollett K of the high range is 1.19 at fast_cold. At 20 pH it falls to 0.96 there. Keep the shared path at or under 10 pH. The figures on this page hold for 5 pH.

Absolute maximum ratings
------------------------

Three overdrive benches, one for each of 3.1, 6.5 and 10.6 GHz, drive RFIN from -3 to +13 dBm in 2 dB steps and find the largest available input power at which every npn13G2 of the driver, bias devices included, stays at or under 1.6 V collector-emitter voltage. Their figures come from the {{source overdrive_3g1 overdrive_6g5 overdrive_10g6}} in run {{run}}.

{{table overdrive}}

Keep the available RF input at or under {{least_input}} dBm, which is the least over the corners and the three carriers ({{least_input_corner}}). No supply above 1.89 V and no temperature outside -40 to 85 C was simulated, so this datasheet gives no supply or temperature rating beyond the operating conditions.

ESD protection
--------------

Every pin carries the kit's 2 kV ESD diodes on the die side of its pad, ``diodevdd_2kv`` from the pad to VCC and ``diodevss_2kv`` from GND to the pad. IREF and RANGE reach the die through a 290 ohm rppd resistor with a second pair of the same diodes behind it, because the devices behind these pins carry at most the reference current and would otherwise follow the pad. An RC-triggered sg13_hv_nmos clamp of 3168 um gate width in two rows, after the clamp of the kit's core-supply pad cell, holds VCC to GND at the die, and a grounded-gate sg13_hv_nmos junction holds the base of Q1a when a negative discharge reaches it through C1. The clamp and the base clamp are drawn and extracted with the core. The kit's diodes are fixed cells beside the pads, which Magic draws but does not extract, so every netlist keeps them as the kit's subcircuits.

The benches ``esd_vcc``, ``esd_rfin``, ``esd_rfout``, ``esd_iref`` and ``esd_range`` drive the current of a 2 kV human-body discharge (1.33 A peak, 10 ns rise, 150 ns decay) into one pin with GND as the return, first positive and then negative. The part is unpowered, IREF is open, RANGE has its 1 kohm to GND and the other RF port is open. The clamp conducts as a MOS transistor in these benches, with no credit for snapback. The sign-off holds VCC at the die, the base-collector voltage of every npn13G2 and the die side of IREF and RANGE at or under 5.1 V, the base-collector rating (``vbc_max``) of the kit's npn13G2 model, and the reverse base-emitter voltage of every npn13G2 at or under 1.6 V (``vbe_max``). The kit's diode models are not characterised at amperes, so the pad voltages and the voltages across C1 and CC are given as figures and not judged.

{{table esd}}

These benches rate every pin at 2 kV human-body by simulation on the kit's models alone. No charged-device or machine-model discharge was simulated, and no silicon was measured.

The ESD devices stay quiet in use. ``supply_ramp`` ramps VCC from zero to the corner's supply in 1 us and in 10 us with IREF on, and the P1dB and burst benches read the clamp's current and the pad diodes' current while the driver works. Each current is read as a mean, over ten carrier periods for the clamp and over the read window of the P1dB level for the diodes, because both junctions carry a charging current of about 1 mA in every RF period that averages out. The clamp's current is read from a replica of its rows driven by the die's clamp gate and VCC, since the extracted netlist renumbers its devices.

{{table protection}}

Electrical characteristics
--------------------------

Each table gives the least, typical (tt) and greatest value over the corners of the run, and the least and greatest over the mismatch samples where a row of the sign-off samples the figure. The limit column names the row that judges the figure and its limit. A stretch row gates nothing. S21, S11, S22 and the group delay are read from 3.1 to 10.6 GHz, Rollett K and abs(delta) from 0.1 to 30 GHz, and Rollett K once more from 30 to 50 GHz. The flatness is half of the greatest minus the least S21 in the band. The compression figures come from a stepped-drive transient at 6.5 GHz. The OIP3 comes from a two-tone run at tt alone.

High range
~~~~~~~~~~

{{table high}}

{{plot sparameters_high}}

A ranging burst spans the whole band, so the table below gives the high-range output P1dB and its peak Vce at 3.1 and 10.6 GHz beside 6.5 GHz. The benches ``p1db_high_3g1`` and ``p1db_high_10g6`` drive the high range with the levels and post-processing of ``p1db_high`` and differ only in the carrier. The table lists every corner that the run holds for each bench, and says "not run" for a bench that the run left out. ``make band-edge`` runs all three at the five corners and writes ``doc/band_edge.rst``.

{{table band}}

Low range
~~~~~~~~~

{{table low}}

{{plot sparameters_low}}

Supply and bias
~~~~~~~~~~~~~~~

The settling times run from the IREF or RANGE edge until both stage collector currents stay within 1 % of their final values, which ``bias_step`` reads 1 us after IREF turns on and 0.5 us after each later step. The DC power includes the reference current.

{{table supply}}

Verilog-A model
---------------

``model/nunap.va`` is a behavioural model of the driver for OpenVAF, with the ports {{model_ports}}. It carries the gain, the input and output match and the AM-AM compression of both ranges, so that you can simulate long records at system level. You compile it once and load the result in ngspice with ``pre_osdi``.

.. code-block:: sh

   openvaf model/nunap.va -o build/nunap.osdi

The model's ``range`` parameter selects the range as the RANGE pin does, with 1 for the high range and 0 for the low range. Inside, the model is a band-pass input network, a transconductance from the base node to the collector node with a resonant pole pair, a real pole and a zero, a tanh limiter on the collector current, the output network, and an inductance and resistance that return the chip ground to the GND pin as the ground bond wires do. Its ``gnd`` port is therefore the board side of the ground bonding. The model bench fits the other parameters to the transistors at each corner of the run and writes them into ``model.inc`` in its corner folder, as the cards {{model_cards}}. You include the cards of the corner that you want and instantiate the driver as an ngspice device whose name begins with N, for example at tt:

{{model_example}}

The model bench then drives the model and the transistors of the same corner with the same stepped drive at 6.5 GHz and compares their output P1dB, which the sign-off holds within 1 dB (row ``model_op1db``). It also compares their S-parameters in both ranges. The S21 column gives the largest difference of S21, and the S11 and S22 columns the largest vector error, as the model bench prints them.

{{table model}}

{{plot compression}}

{{plot amam}}

{{plot am_pm}}

Touchstone views
----------------

You can import the small-signal behaviour into a system simulator from Touchstone files. ``make views`` runs ``sp_high`` and ``sp_low`` at each corner on the extracted core and writes ``build/views/nunap_RANGE_CORNER.s2p``, for example ``build/views/nunap_high_tt.s2p``. Comment lines in each file name the range, the corner and the command that wrote it. These files come from their own ``signoff sim`` runs, not from the run on this page.

Layout
------

The core is 320.5 by 289.6 um, drawn in Magic by ``layout/core.tcl`` with the npn13G2 devices from the kit's PCells. The benches simulate it as extracted with capacitance only. The bias generator carries 17.5 pF of Miller, filter and decoupling capacitance, which sets much of the area, and the rail clamp takes a strip along the bottom edge. The chokes, the output network and the pads are not part of the drawn core.

.. figure:: plots/core_layout.png
   :width: 60%

   The drawn core, written by ``make layout-plot`` from ``build/layout/core.gds``.

Limits of the IP
----------------

* Rollett K stays above 1 from 0.1 to 50 GHz, and abs(delta) below 1 from 0.1 to 30 GHz, only on the exposed paddle described under Mounting. abs(delta) above 30 GHz is not judged. With GND through a few bond wires, or a shared path from the paddle to the plane well above 10 pH, Rollett K falls below 1 above the band.
* The figures hold at the five corners above. ``make crossings`` on the extracted core at commit 4c962df meets every binding row at the six crossings that the corners leave out, listed in ``doc/crossings.rst``, and ``signoff/crossing.toml`` holds the crossing of slow devices with fast passives at -40 C and 1.71 V in CI. In that run the flatness is 1.51 dB with fast devices and slow passives at 85 C. ``signoff sim`` of ``p1db_high_10g6`` with ``crossings/nunap.toml`` on the extracted core at commit 297b12a, whose circuits are those of commit ea6ef78, reads an output P1dB at 10.6 GHz of 0.49 dBm with slow devices and fast passives at 85 C, and a peak Vce at the 10.6 GHz P1dB of 1.4945 V with fast devices and slow passives at -40 C.
* The chokes L1 (3.8 nH) and L2 (3 nH) are lumped models with a peak Q of 8. They are not drawn, so you must draw them and check that your inductors meet that Q and inductance.
* The ESD rating of 2 kV human-body comes from simulation on the kit's models, with the clamp conducting as a MOS transistor and no credit for snapback. The kit's diode models are not characterised at amperes, so the pad voltages in a discharge are rough figures.
* No noise figure is given, because none was simulated.
* The DC power limits of the specification are judged at tt alone, and the OIP3 is simulated at tt alone.
* The figures hold only for the bonding and the source and load given under operating conditions.
