# Nunap

Nunap is a two-range ultra-wideband transmit driver IP for a wireless microcontroller on IHP SG13G2. In its high range it gives more than 9 dB of gain from 3.1 to 10.6 GHz into 50 ohm with an output 1 dB compression point above 0 dBm, and it drives the antenna for ranging bursts. The low range halves the output stage current when the link is short and the battery matters. The whole band is covered with only two inductors, by wideband RLC matching at the input and a multi-level RLC network at the output.

## Design

The driver is two npn13G2 cascode stages. A wideband RLC band-pass (C1, the rsil shunt R1, the bias choke L1 and the AC ground C2) matches the input, stage one drives a resistive load RL1 and reaches stage two through RI in series with CI, and stage two sits on the collector choke L2. RL1 and RI hold the gain down above the band, where the package ground would otherwise close a loop around both stages. At the output, RT in series with CT terminates the collector resistively in band, and CC couples it through the pad and bond wire. A bias generator mirrors the reference current IREF into both stages, and the RANGE pin switches a second reference device into the stage-two mirror. IREF enters through an NMOS and PMOS current mirror, so the source and any capacitance on the pin stay outside the bias loops, and a hold-off keeps both loops off while IREF is zero. Every pin carries the kit's 2 kV ESD diodes on the die side of its pad, IREF and RANGE reach the die through a series resistor with a second pair of diodes behind it, and an RC-triggered clamp holds VCC to GND at the die. The loads, the emitter resistors, the termination and the mirror's emitter resistors are rppd, whose value holds within about 1 % from -40 C to 85 C, where rsil loses about a fifth of it in the cold.

```
               L1 (choke, Q 8)                            VCC             VCC
               |         |                                 |               |
RFIN -bond-pad-+- C1 --+--+-- Q1a/Q1b --+-- RI -- CI --+-- Q2a/Q2b x4 --+---- L2 (choke, Q 8)
               D      R1   (stage one)  RL1           RB2 (stage two)  |
                      |                               |                +-- RT -- CT -- GND
                  cold1 + C2 (behind Riso)           line2             +-- CC --+-- pad -- bond -- RFOUT
                      |_______________________________|                         D
                           bias generator (IREF, RANGE, VCAS1, VCAS2)
D: the kit's diodevdd_2kv to VCC and diodevss_2kv from GND at every pin; RC-triggered rail clamp from VCC to GND
```

Each block is one hand-written SPICE subcircuit under `ip/`, and each device carries the reason for its size beside it.

| File | Block | Contents |
|---|---|---|
| `ip/nunap.sp` | top | core, L1, output network, the pads and their protection |
| `ip/core.sp` | core | bias, stage one, interstage, stage two, output match, rail clamp, C1, R1, C2, Riso, base clamp, VCC decoupling |
| `ip/bias.sp` | bias generator | IREF input mirror, QR1, line buffers, the stage-two reference legs, range switch, power-down hold-off, VCAS generators |
| `ip/stage1.sp` | stage one | Q1a, Q1b (Nx 8), RL1, emitter and cascode base resistors |
| `ip/interstage.sp` | interstage | RI, CI, the four RB2 |
| `ip/stage2.sp` | stage two | four cascode cells of Nx 8 with emitter and cascode base resistors |
| `ip/output_match.sp` | output match | RT, CT and CC, drawn at the end of the collector strap |
| `ip/rail_clamp.sp` | rail clamp | RC trigger, inverter and two rows of sg13_hv_nmos from VCC to GND |
| `ip/esd_pin.sp` | RF pin protection | the kit's diodevdd_2kv and diodevss_2kv at RFIN and RFOUT |
| `ip/esd_bias_pin.sp` | bias pin protection | the same pair at IREF and RANGE, a 290 ohm rppd and a second pair on the die side |
| `ip/output_network.sp` | output network | L2, output pad and bond |
| `ip/choke.sp` | choke | lumped L with series and parallel loss for a peak Q of 8 |
| `ip/pad.sp` | pad | 60 fF pad and 0.4 nH, 0.2 ohm bond wire |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 ohm, AC coupled | RF input |
| RFOUT | output | 50 ohm, AC coupled | RF output to the antenna |
| VCC | supply | 1.71 to 1.89 V | the only supply |
| GND | ground | 0 V | the exposed paddle under the die, the node `vss` in the netlists, since ngspice takes any node named gnd for its global ground |
| IREF | input | 200 uA from a source with 100 kohm in parallel (189 uA into the pin at tt), pin at least 0.3 V below VCC, up to 20 pF from the pin to GND | reference current, zero to power down |
| RANGE | input | 0 or VCC, on-chip pull-down | 1 selects the high range, 0 or open the low range |

Every bench uses the package of `bench/fixture.sp`. VCC comes through two bond wires of 0.4 nH and 0.2 ohm, with 60 fF from each supply pad to the substrate. The die's ground reaches an exposed paddle through 16 down-bonds of 0.25 nH and 0.1 ohm, four a side at a 160 um pitch and coupled within a side (k 0.28, 0.16 and 0.11), and the paddle reaches the board through 5 pH and 0.01 ohm. IREF comes from a 200 uA source with 100 kohm in parallel, RANGE through 1 kohm with 100 ps edges, and RF through 50 ohm ports. `bias_step` also runs with 2, 5 and 20 pF from the IREF pin to GND, and `bias_restart` drives the pin from 200 uA alone. The figures hold for the source with 100 kohm in parallel, which puts 189 uA into the pin at tt. With all 200 uA into the pin, as in `bias_restart`, the stage currents at tt are 6.8 % (stage one) and 5.6 % (stage two) above those of `bias_step` in the release run of commit ea6ef78, and the DC power rises with them. Every signal pin has the 60 fF pad and the 0.4 nH, 0.2 ohm bond wire of `ip/pad.sp` in the IP's netlist, with the kit's ESD diodes on the die side. Mount the die as the datasheet's "Mounting" section describes, since every S-parameter row holds only while the shared path from the paddle to the board stays at or under 10 pH (`doc/paddle.rst`).

## Protection

The kit's ESD diodes guard every pin, and every figure of this page is read with them in place. RFIN and RFOUT carry `diodevdd_2kv` from the pad to VCC and `diodevss_2kv` from GND to the pad, on the die side of each pad, about 50 fF at each. IREF and RANGE carry the same pair at the pad, then a 290 ohm rppd in series and a second pair of the same diodes on the die side, because the devices behind these pins carry at most the reference current, so a resistor alone would let them follow the pad. The kit's antenna diodes, which its own secondary protection uses, conduct forward only through hundreds of kohm in their models, so they would show no clamping here. An RC-triggered rail clamp after the clamp of the kit's core-supply pad cell holds VCC to GND at the die. Its two rows of sg13_hv_nmos hold 3168 um of gate width (720 of the kit's 4.4 um fingers), sized at slow_hot so that it conducts a 2 kV human-body discharge as a MOS transistor, with no credit for snapback. A grounded-gate sg13_hv_nmos on base1 holds the base of Q1a one diode drop under GND when a negative discharge reaches it through C1.

The clamp, its trigger and the base clamp are drawn in the core and extracted with it. The kit's diodes are fixed cells beside the pads. Magic draws them but does not extract them, so they stay in the schematic (`ip/esd_pin.sp`, `ip/esd_bias_pin.sp`) beside the pads, outside the drawn core, in every netlist that the benches simulate.

### Discharge ratings

The ESD rating is 2 kV human-body at every pin, judged in simulation. Each discharge bench drives 1.33 A peak, with a 10 ns rise and a 150 ns decay, into one pin with GND as the return, first positive and then negative, with the part unpowered, IREF open, RANGE through its 1 kohm to GND and the other RF port open. A rating holds when, at all five corners, VCC at the die, the base-collector voltage of every npn13G2 and the die side of IREF and RANGE stay at or under 5.1 V, the kit's `vbc_max` for npn13G2, and the reverse base-emitter voltage of every npn13G2 stays at or under 1.6 V, its `vbe_max`. The clamp conducts as a MOS transistor, with no credit for snapback. The kit's diode models are not characterised at amperes, so the pad voltages and the voltages across C1 and CC are printed but not judged.

The table gives the worst figure of the five corners in the release run (the `.ci/run` on a clean clone of commit ea6ef78), on the extracted core with the pads and the kit's diodes from their schematics.

| Pin | VCC at the die | Base-collector | Reverse base-emitter | Die side of IREF | Die side of RANGE |
|---|---|---|---|---|---|
| VCC | 3.65 V (slow_cold) | 3.65 V (slow_cold) | 0.63 V (slow_cold) | 0.65 V (slow_hot) | 0.20 V (fast_hot) |
| RFIN | 3.64 V (slow_cold) | 3.61 V (slow_cold) | 1.00 V (slow_cold) | 0.63 V (slow_cold) | 0.20 V (fast_hot) |
| RFOUT | 3.64 V (slow_cold) | 3.63 V (slow_cold) | 0.43 V (slow_cold) | 0.63 V (slow_cold) | 0.20 V (slow_hot) |
| IREF | 3.27 V (slow_hot) | 2.14 V (slow_hot) | 0.11 V (slow_hot) | 4.37 V (slow_hot) | 0.20 V (slow_hot) |
| RANGE | 3.64 V (slow_cold) | 3.64 V (slow_cold) | 0.18 V (slow_hot) | 0.63 V (slow_cold) | 4.56 V (slow_cold) |

The target of 4 V is met everywhere but on the die side of IREF and RANGE, which sits one forward drop of the secondary diode above VCC in a positive discharge into that pin. Three changes were tried ("Die side of IREF and RANGE over the 4 V target" in `doc/design_notes.rst`), and none reached 4 V.

In use the protection stays quiet, in the same run. With VCC ramped from zero in 1 us or in 10 us, the clamp carries at most 0.005 uA from 2 us after the ramp, and the supply current is within 0.002 % of its settled value. At the P1dB level the clamp's mean current is at most 6.0 uA and in the burst at most 6.3 uA, against rows of 100 uA.

## Results

The figures below come from the whole `signoff run signoff/nunap.toml` of the `.ci/run` on a clean clone of commit ea6ef78, with the core drawn in Magic and extracted with capacitance only, and the protection in place. The chokes L1 and L2, the pads and the kit's ESD diodes stay schematic. The run covers the five corners of the locked limits file: tt, slow_cold and slow_hot (ss, 1.71 V), fast_cold and fast_hot (ff, 1.89 V), at -40 C and 85 C. Mismatch rows use 10 fixed-seed samples. It ends in SIGNOFF PASS, and so do `signoff/core.toml` and `signoff/crossing.toml` in the same run. Its folder was copied from the clean clone into `build/release`, which is not committed, and the datasheet is written from it.

| Row | Limit | tt | Worst over corners |
|---|---|---|---|
| gain_high (S21, 3.1 to 10.6 GHz) | at least 9 dB | 12.38 dB | 11.46 dB at slow_hot |
| gain_low | at least 5 dB | 10.38 dB | 9.08 dB at slow_hot |
| s11_high | at most -7 dB | -11.51 dB | -8.73 dB at fast_cold |
| s11_low | at most -7 dB | -12.00 dB | -9.25 dB at fast_cold |
| s22_high | at most -7 dB | -8.94 dB | -8.20 dB at fast_cold |
| s22_low | at most -7 dB | -9.84 dB | -9.15 dB at slow_hot |
| k_high (0.1 to 30 GHz) | above 1.001 | 1.45 | 1.29 at fast_cold |
| k_low | above 1.001 | 1.59 | 1.47 at fast_cold |
| delta_high, delta_low | below 0.999 | 0.981, 0.981 | 0.985 at fast_hot |
| op1db_high (6.5 GHz) | at least 0 dBm | 4.30 dBm | 3.13 dBm at slow_hot |
| pdc_high, pdc_low | at most 50 mW, 30 mW | 44.89 mW, 27.33 mW | tt only |
| vce_peak (every npn13G2 at P1dB) | at most 1.6 V | 1.30 V | 1.39 V at slow_cold |
| burst_gain_tt, burst_gain | at least 9 dB | 14.64 dB | 14.01 dB at slow_hot |
| bias_overshoot | at most 10 % | 4.44 % | 6.41 % at fast_cold |
| op1db_high_mismatch (slow_cold) | at least 0 dBm | | 3.99 dBm |
| gain_high_mismatch, gain_low_mismatch | at least 9 dB, 5 dB | | 11.93 dB, 9.83 dB |
| pdc_high_mismatch, pdc_low_mismatch | at most 50 mW, 30 mW | | 48.95 mW, 28.92 mW |
| model_op1db | at most 1 dB | 0.10 dB | 0.21 dB at slow_hot |
| flatness_high (stretch) | at most 1 dB | 1.11 dB | 1.34 dB at slow_hot, missed |
| oip3_high (stretch, tt) | at least 10 dBm | 14.66 dBm | tt only |

In the same run `signoff/crossing.toml` reads 10.04 dB for `gain_high` and 3.15 dBm for `op1db_high` with slow devices and fast passives at 1.71 V and -40 C.

The project adds its own rows. For the design review: `range_ratio` from 0.4 to 0.6 (0.480 to 0.491 over corners, 0.461 to 0.497 over samples), `iref_headroom` of at least 0.3 V (0.54 V at slow_hot), `reference_headroom` and `mirror_headroom` of at least 0.3 V for the reference collectors of stage two and stage one (0.52 V and 0.48 V, both at slow_cold), `p1db_settle` of at most 0.05 dB (0.0096 dB at worst), and `max_input_3g1`, `max_input_6g5` and `max_input_10g6`, the largest RF input at each carrier at which every npn13G2 stays at or under 1.6 V, of at least -3 dBm (at least -1 dBm at 3.1 and 6.5 GHz, both at tt, and +3 dBm at 10.6 GHz, at fast_cold). The band edges are held by `op1db_high_3g1` and `op1db_high_10g6` of at least 0 dBm at slow_hot (2.99 and 1.65 dBm), `vce_peak_3g1` and `vce_peak_10g6` of at most 1.6 V at slow_cold (1.40 and 1.38 V), and `am_pm_high_3g1` at slow_cold and `am_pm_high_10g6` at slow_hot of at most 10 degrees (1.45 and 2.01 degrees), the corners where `make band-edge` finds each worst. `am_pm_high` holds the AM-PM at 6.5 GHz at or under 10 degrees at the five corners (2.17 degrees at slow_hot). `k_high_above` and `k_low_above` hold Rollett K above 1.001 from 30 to 50 GHz (at least 1.12 and 1.14, both at fast_hot). With IREF at zero, `power_down` holds the mean supply power at or under 10 uW and `power_down_peak` the peak at or under 100 uW, both read from 1 us after IREF reaches zero, with the rail clamp's leakage included (at most 0.100 uW at fast_hot and 1.17 uW at slow_hot). For the model: `model_s21`, its S21 within 1 dB of the transistors' (0.20 dB at worst, at fast_cold), and `model_output_p1db`, its own P1dB of at least 0 dBm (3.34 dBm at slow_hot). The stretch row `op1db_low` of at least -6 dBm is met (-0.84 dBm at slow_hot at least). The bias loops are held by `bias_overshoot_pin`, the overshoot with 2, 5 and 20 pF from the IREF pin to GND (7.86 % at fast_cold with 5 pF), and `bias_overshoot_restart`, with IREF from 200 uA alone and turned on again after 2 us at zero (4.49 % at fast_cold), both at most 10 % at the five corners. The discharge and protection rows are in the Protection section above.

![S-parameters at tt](doc/plots/sparameters.png)
![Compression at tt](doc/plots/compression.png)

The two plots are written by `python3 -m nunap.plots build/release/spec` from the same run, at tt on the extracted core. The datasheet, `doc/datasheet.rst`, gives every figure of both ranges with its least, typical and greatest value.

## Layout

`make layout` draws the core with `layout/core.tcl` into `build/layout/core.gds`, which is never committed. The npn13G2 devices come from the kit's KLayout PCells, written by `layout/npn.py`, and every other device from Magic's sg13g2 generators. The core is 320.5 by 289.6 um (92,821 um2, with 3.53 pF of extracted wiring), larger than the planned 250 by 200 um. The bias generator carries 17.5 pF of Miller, filter and decoupling capacitance, the output match takes a column at the right edge, the rail clamp takes a strip 32.5 um deep along the bottom edge, and the IREF input mirror and the damper on the stage-one reference collector sit in the corner above the output match. The clamp's rows are turned, so that their 66 um fingers run along the strip. Magic writes its rppd resistors without the EXTBlock layer, so `layout/extblock.py` adds it over each rppd after Magic has written the GDS.

`signoff run signoff/core.toml` in the release run ended in SIGNOFF PASS with zero DRC errors, an LVS match, and `core_gain_high` of 12.38 dB at tt, 11.95 dB at slow_cold and 12.06 dB at fast_hot on the extracted core in the paddle package. Its planted fault, a via dropped from R1 in the layout, is caught by LVS.

![Drawn core](doc/plots/core_layout.png)

The plot is written by `make layout-plot` from the built GDS.

## Use

You need the machine's ngspice, the ihp-sg13g2 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. The two commands below do all the set-up, including a Python venv from `requirements.txt`.

```
make typical    # draw the core, then every bench at tt and the results table
make test       # draw the core, then pytest beside the whole sign-off of the core and the driver
```

In the table that `make typical` prints, "met on the schematic" means that some cells of the bench, such as the chokes and pads, were simulated from their schematics while the core was simulated from its drawn, extracted layout, and the line under the table names those cells as the closing line of each bench's log `build/typical.BENCH.log` gives them.

You also need Magic, Netgen, KLayout and OpenVAF, and `PYTHON_EXE` must name a Python with the klayout module. `make test` is what CI runs through `.ci/run`. It prints `signoff/pending`, the list of every figure not met and every part of the specification not built yet, runs `signoff run` on `signoff/nunap.toml` with pytest, `signoff run signoff/core.toml` and `signoff run signoff/crossing.toml` beside it, prints their logs when the driver's run ends, and fails on SIGNOFF FAIL in any of the three configurations or on a failed test. The `.ci/run` of the release run took 2608 s (43 minutes) on this 8-core machine, over the 25 minutes that the project allows itself and the specification's aim of 30 minutes, and `signoff/pending` lists it. All three configurations ended in SIGNOFF PASS. The driver's benches took 2366 s of that and its planted faults 192 s. A 30 ns stretch of the `p1db_high` deck at tt takes 70 s alone on this machine, where the earlier release runs, of about 20 minutes, recorded 100 s for the whole 101 ns deck, and the 40 runs of `bias_step` and `bias_restart` take 2200 of the run's 17,500 CPU seconds of decks. Every configuration solves with KLU, which halves the transient benches against ngspice's default solver for the same figures ("Sign-off time with the protection" in `doc/design_notes.rst`).

The benches probe inner nets by their names in the extracted core (`xdut.xcore.xbias_ref2`, `xdut.xcore.xs2_mid_1`), so `power` and `p1db_high` need the drawn core and do not run with `--schematic`.

`make crossings` runs the shortest bench of each block at the six crossings that the corners leave out, with `crossings/nunap.toml` for the passive crossings, and writes `doc/crossings.rst`. It is not part of CI. Its last run, on commit 4c962df with `supply_ramp` run again after its change to gear on commit ab499bc, used the extracted core with the paddle package. Of 196 figures, 190 met their row, and every binding row is met at every crossing. The stretch row `flatness_high` misses at all six crossings (1.51 dB at worst, with fast devices and slow passives at 85 C). The crossing of slow devices with fast passives at -40 C is held in CI by `signoff/crossing.toml`. `signoff sim` of `p1db_high_10g6` with `crossings/nunap.toml` on the extracted core at commit 297b12a, whose circuits are those of commit ea6ef78, reads 0.49 dBm with slow devices and fast passives at 85 C, over the 0 dBm limit and under the 2 dBm target, and a peak Vce of 1.4945 V with fast devices and slow passives at -40 C.

`make paddle` sweeps the shared path from the paddle to the board over 0, 2, 5, 10 and 20 pH at the five corners with `sp_high` and `sp_low` and writes `doc/paddle.rst`, outside CI. On the extracted core of commit ab499bc every binding S-parameter row holds up to 10 pH, where Rollett K of the high range is 1.18 at fast_cold, and at 20 pH it falls to 0.98 there.

`make band-edge` runs `p1db_high_3g1`, `p1db_high` and `p1db_high_10g6` at the five corners and writes `doc/band_edge.rst`, outside CI. On commit 4c962df the output P1dB is at least 3.25 dBm at 3.1 GHz, 3.36 dBm at 6.5 GHz and 1.85 dBm at 10.6 GHz, each least at slow_hot, the peak Vce at most 1.41 V, at slow_cold, and the AM-PM at most 2.23 degrees, at 6.5 GHz at slow_hot. Draw the core once before you start several of these targets side by side, since each one draws it again and the GDS is missing while Magic writes it.

You can run one bench at one corner while you work:

```
signoff sim signoff/nunap.toml sp_high --corner tt --samples 0
```

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| `sp_high`, `sp_low` | `.sp` from 0.1 to 50 GHz in 50 MHz steps, Touchstone reduced by `nunap.post sp`, the locked figures from 0.1 to 30 GHz | gain_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db, group_delay_ps, group_delay_spread_ps, k_above_min (30 to 50 GHz) |
| `p1db_high` | eight drive levels at 6.5 GHz, -28 dBm as the gain reference and -13 to -1 dBm in 2 dB steps, 12 ns each after a 5 ns lead, last 3 ns read | op1db_dbm, vce_peak_v, settle_db, am_pm_deg, clamp_peak_ua, diode_mean_ua |
| `p1db_low` | the same drive with RANGE low | as `p1db_high` |
| `p1db_high_3g1`, `p1db_high_10g6` | the same drive at 3.1 and 10.6 GHz | as `p1db_high` |
| `overdrive_3g1`, `overdrive_6g5`, `overdrive_10g6` | nine drive levels from -3 to +13 dBm in 2 dB steps, one carrier a bench, 5 ns each, every npn13G2 scanned | max_input_dbm |
| `power` | no drive, high range then low | pdc_high_mw, pdc_low_mw, iref_headroom_v, reference_headroom_v, mirror_headroom_v, iref_pin_v |
| `power_down` | IREF off at 50 ns and held at zero for 50 us, then a second run from the operating point at IREF zero, both read from 1 us after IREF reaches zero | pdc_off_uw, pdc_off_peak_uw |
| `burst` | IREF on at 5 ns, -25 dBm burst at 6.5 GHz from 105 ns | gain_db, clamp_peak_ua |
| `bias_step` | IREF on for 1 us, then RANGE low and high and IREF to 150 uA and back, 0.5 us each, final values read at the end of each step, also with 2, 5 and 20 pF on IREF | overshoot_pct, range_ratio, settle_iref_ns, settle_range_ns |
| `bias_restart` | IREF from 200 uA alone with 1 ns edges, on for 1 us, zero for 2 us and on again for 1 us, also with 20 pF on IREF | overshoot_pct, settle_iref_ns |
| `esd_vcc`, `esd_rfin`, `esd_rfout`, `esd_iref`, `esd_range` | 1.33 A peak, 10 ns rise and 150 ns decay into one pin with GND as the return, positive then negative, the part unpowered, 1.5 us each or until VCC at the die passes 7 V | vcc_peak_v, vbc_peak_v, vbe_reverse_v, iref_die_v, range_die_v, and for reading only pad_peak_v, c1_peak_v, cc_peak_v |
| `supply_ramp` | VCC from zero to the corner's supply in 1 us and in 10 us with IREF on, held 14 us | clamp_ramp_ua, supply_settle_pct |
| `two_tone` | 6.45 and 6.55 GHz at -28 dBm each, 30 ns settling, 20 ns read | oip3_dbm |
| `model` | command bench `python3 -m nunap.model_bench`: fits and drives the Verilog-A model against the transistors | op1db_error_db, op1db_dbm, s21_error_db, s11_error_db, s22_error_db |

The Python package `nunap/` reduces the bench outputs. It is tested in `tests/` on inputs with known answers, among them a tanh limiter for P1dB, the same limiter with a known phase law for AM-PM, an attenuator pad for K and abs(delta), unequal bands for the worst-point picker, discharge tables with known peaks in either polarity and a truncated Touchstone file.

The AM-PM is the turn of the output phase, against the source, from the -28 dBm level to the output P1dB. The rail clamp's current comes from a replica of its two rows (`bench/clamp_probe.sp`), driven through ideal followers by the die's clamp gate and VCC, because the extracted netlist renumbers the clamp's devices. The clamp's current is its largest mean over ten carrier periods, and the pad diodes' current their mean over the read window of the P1dB level, since both junctions carry a charging current of about 1 mA in every RF period.

## Model

`model/nunap.va` is a behavioural model of the packaged driver for OpenVAF, with the ports `rfin`, `rfout`, `vcc` and `gnd` and a `range` parameter. An input band-pass network, a transconductance with a resonant pole pair, a real pole and a zero built from internal nodes with `ddt`, a tanh limiter on the collector current, the output network and an inductance that returns the chip ground to `gnd` carry the gain, the match and the AM-AM compression. It uses no `cross`, `timer`, `transition`, `idtmod` or `absdelay`.

The `model` bench fits it at each corner. It simulates the transistors' S-parameters of both ranges through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (so on the extracted core) and fits every small-signal element with `nunap.model_fit`. It then runs the two amplifier stages as a block at the driver's operating point and sets the limiter from the block's output at 1 dB compression, never from the stepped drive that it is compared with. It compiles the model, checks that it reflects less than it receives from 0.1 to 30 GHz, and drives the model and the transistors at 6.5 GHz with the levels of the P1dB benches, which it reads from `bench/p1db_drive.sp`. Its folder keeps the model cards (`model.inc`) and `curves.csv`, the model's compression out past 6 dB at 3.1, 6.5 and 10.6 GHz in both ranges.

The planted slip `tests/faults/wrong_reference.patch` gives the stage-two reference QR2 eight emitters in the netlist and the layout. Stage two then runs far below its current, but the model's own P1dB stayed just above 0 dBm (0.005 dBm at slow_hot) when the slip was run on the driver before its protection, so the row `model_output_p1db` cannot be relied on to catch it. The 10.6 GHz output P1dB at slow_hot falls to -2.49 dBm in the release run's fault check, and the row `op1db_high_10g6` catches it. The planted fault `tests/faults/shorted_trigger.patch` shorts the rail clamp's trigger resistor, and `esd_vcc_vcc` catches it, since VCC at the die then runs past 7 V, where the discharge bench stops.

## Datasheet and views

`make datasheet` runs the whole `signoff run signoff/nunap.toml` and writes `doc/datasheet.rst` and its plots `doc/plots/datasheet_*.png` from that one run with `python3 -m nunap.datasheet`, which fills `doc/datasheet.template.rst`. `make datasheet RUN=folder` writes them from an existing run folder. `make views` writes a Touchstone file for each range at each corner into `build/views/`, with comment lines that name the corner, the netlist and any row that the corner misses.

## Open items

`signoff/pending` lists what is not met or not built. The pulse shaper, the specification's later work, is not built yet. Only its post-processing is in place, `nunap/hrp.py` with its tests in `tests/test_hrp.py` (the standard's root-raised-cosine reference pulse, downconversion by the known carrier, the correlation figures, the transmit mask and the harmonic levels), and no bench uses it yet. Every locked and own row is met at the five corners, over the mismatch samples and in `signoff/crossing.toml`, and every binding row at the crossings of `doc/crossings.rst` on commit 4c962df. With the IREF input mirror, `bias_step`, `bias_restart` and `power` were run again at the six crossings ("Bias loop overshoot with capacitance on IREF" in `doc/design_notes.rst`). Five aims of the protection step are missed after three recorded attempts each, with their figures in `signoff/pending` and the attempts in `doc/design_notes.rst`. S11 and S22 stay over -9 dB (-8.73 dB and -8.20 dB at worst). The 10.6 GHz output P1dB is under 2 dBm at slow_hot (1.65 dBm) and with slow devices and fast passives at 85 C (0.49 dBm). Rollett K from 30 to 50 GHz is under 1.2 (1.12 at fast_hot, 1.11 over the mismatch samples at tt, read from the release run's sample logs). The high range's S21 in `signoff/crossing.toml` is under 10.5 dB (10.04 dB). The die side of IREF and RANGE reaches 4.37 V and 4.56 V in a discharge, over 4 V. CI takes 43 minutes on this machine, over its 30 minute aim. The stretch row `flatness_high` misses (1.34 dB at slow_hot). The design review table is in `doc/design_review.rst`, the failures met while designing are in `doc/design_notes.rst`, the crossings are in `doc/crossings.rst`, the paddle sweep is in `doc/paddle.rst` and the band-edge compression is in `doc/band_edge.rst`.
