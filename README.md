# Nunap

Nunap is a two-range ultra-wideband transmit driver IP for a wireless microcontroller on IHP SG13G2. In its high range it gives more than 9 dB of gain from 3.1 to 10.6 GHz into 50 ohm with an output 1 dB compression point above 0 dBm, and it drives the antenna for ranging bursts. The low range halves the output stage current when the link is short and the battery matters. The whole band is covered with only two inductors, by wideband RLC matching at the input and a multi-level RLC network at the output.

## Design

The driver is two npn13G2 cascode stages. A wideband RLC band-pass (C1, the rsil shunt R1, the bias choke L1 and the AC ground C2) matches the input, stage one drives a resistive load RL1 and reaches stage two through RI in series with CI, and stage two sits on the collector choke L2. RL1 and RI hold the gain down above the band, where the package ground would otherwise close a loop around both stages. At the output, RT in series with CT terminates the collector resistively in band, and CC couples it through the pad and bond wire. A bias generator mirrors the reference current IREF into both stages, and the RANGE pin switches a second reference device into the stage-two mirror. A hold-off keeps the stage-two loop off while IREF is zero. The loads, the emitter resistors, the termination and the mirror's emitter resistors are rppd, whose value holds within about 1 % from -40 C to 85 C, where rsil loses about a fifth of it in the cold.

```
              L1 (choke, Q 8)                            VCC             VCC
              |         |                                 |               |
RFIN -bond-pad- C1 --+--+-- Q1a/Q1b --+-- RI -- CI --+-- Q2a/Q2b x4 --+---- L2 (choke, Q 8)
                     R1   (stage one)  RL1           RB2 (stage two)  |
                     |                               |                +-- RT -- CT -- GND
                 cold1 + C2 (behind Riso)           line2             +-- CC --+-- pad -- bond -- RFOUT
                     |_______________________________|
                          bias generator (IREF, RANGE, VCAS1, VCAS2)
```

Each block is one hand-written SPICE subcircuit under `ip/`, and each device carries the reason for its size beside it.

| File | Block | Contents |
|---|---|---|
| `ip/nunap.sp` | top | core, L1, output network, input pad |
| `ip/core.sp` | core | bias, stage one, interstage, stage two, C1, R1, C2, Riso, VCC decoupling |
| `ip/bias.sp` | bias generator | QR1 for IREF, line buffers, the stage-two reference legs, range switch, power-down hold-off, VCAS generators |
| `ip/stage1.sp` | stage one | Q1a, Q1b (Nx 8), RL1, emitter and cascode base resistors |
| `ip/interstage.sp` | interstage | RI, CI, the four RB2 |
| `ip/stage2.sp` | stage two | four cascode cells of Nx 8 with emitter and cascode base resistors |
| `ip/output_network.sp` | output network | L2, RT, CT, CC, output pad and bond |
| `ip/choke.sp` | choke | lumped L with series and parallel loss for a peak Q of 8 |
| `ip/pad.sp` | pad | 60 fF pad and 0.4 nH, 0.2 ohm bond wire |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| RFIN | input | 50 ohm, AC coupled | RF input |
| RFOUT | output | 50 ohm, AC coupled | RF output to the antenna |
| VCC | supply | 1.71 to 1.89 V | the only supply |
| GND | ground | 0 V | the exposed paddle under the die, the node `vss` in the netlists, since ngspice takes any node named gnd for its global ground |
| IREF | input | 200 uA into the pin, pin at least 0.3 V below VCC | reference current, zero to power down |
| RANGE | input | 0 or VCC, on-chip pull-down | 1 selects the high range, 0 or open the low range |

Every bench uses the package of `bench/fixture.sp`. VCC comes through two bond wires of 0.4 nH and 0.2 ohm, with 60 fF from each supply pad to the substrate. The die's ground reaches an exposed paddle through 16 down-bonds of 0.25 nH and 0.1 ohm, four a side at a 160 um pitch and coupled within a side (k 0.28, 0.16 and 0.11), and the paddle reaches the board through 5 pH and 0.01 ohm. IREF comes from a 200 uA source with 100 kohm in parallel, RANGE through 1 kohm with 100 ps edges, and RF through 50 ohm ports. Mount the die as the datasheet's "Mounting" section describes, since every S-parameter row holds only while the shared path from the paddle to the board stays at or under 10 pH (`doc/paddle.rst`).

## Results

The figures below come from the whole `signoff run signoff/nunap.toml` of the `.ci/run` on a clean clone of commit 6dbf51c, with the core drawn in Magic and extracted with capacitance only. The chokes, the output network and the pads stay schematic. The run covers the five corners of the locked limits file: tt, slow_cold and slow_hot (ss, 1.71 V), fast_cold and fast_hot (ff, 1.89 V), at -40 C and 85 C. Mismatch rows use 10 fixed-seed samples. It ends in SIGNOFF PASS, and so do `signoff/core.toml` and `signoff/crossing.toml` in the same run. Its folder was copied from the clean clone into `build/release`, which is not committed, and the datasheet is written from it.

| Row | Limit | tt | Worst over corners |
|---|---|---|---|
| gain_high (S21, 3.1 to 10.6 GHz) | at least 9 dB | 13.17 dB | 12.71 dB at slow_hot |
| gain_low | at least 5 dB | 11.31 dB | 10.51 dB at slow_hot |
| s11_high | at most -7 dB | -16.30 dB | -9.69 dB at fast_cold |
| s11_low | at most -7 dB | -16.41 dB | -9.73 dB at fast_cold |
| s22_high | at most -7 dB | -10.26 dB | -9.15 dB at slow_hot |
| s22_low | at most -7 dB | -11.39 dB | -10.34 dB at slow_hot |
| k_high (0.1 to 30 GHz) | above 1.001 | 1.67 | 1.33 at fast_cold |
| k_low | above 1.001 | 1.93 | 1.63 at fast_cold |
| delta_high, delta_low | below 0.999 | 0.978, 0.978 | 0.983 at fast_hot |
| op1db_high (6.5 GHz) | at least 0 dBm | 5.13 dBm | 4.20 dBm at slow_hot |
| pdc_high, pdc_low | at most 50 mW, 30 mW | 44.47 mW, 26.80 mW | tt only |
| vce_peak (every npn13G2 at P1dB) | at most 1.6 V | 1.32 V | 1.37 V at slow_cold |
| burst_gain_tt, burst_gain | at least 9 dB | 14.90 dB | 14.36 dB at slow_cold |
| bias_overshoot | at most 10 % | 2.81 % | 7.63 % at fast_cold |
| op1db_high_mismatch (slow_cold) | at least 0 dBm | | 4.81 dBm |
| gain_high_mismatch, gain_low_mismatch | at least 9 dB, 5 dB | | 12.73 dB, 10.85 dB |
| pdc_high_mismatch, pdc_low_mismatch | at most 50 mW, 30 mW | | 47.07 mW, 28.46 mW |
| model_op1db | at most 1 dB | 0.08 dB | 0.15 dB at slow_cold |
| flatness_high (stretch) | at most 1 dB | 0.84 dB | 0.98 dB at fast_hot |
| oip3_high (stretch, tt) | at least 10 dBm | 15.56 dBm | tt only |

In the same run `signoff/crossing.toml` reads 11.10 dB for `gain_high` and 4.42 dBm for `op1db_high` with slow devices and fast passives at 1.71 V and -40 C.

The project adds its own rows. For the design review: `range_ratio` from 0.4 to 0.6 (0.470 to 0.513 over corners, 0.438 to 0.498 over samples), `iref_headroom` of at least 0.3 V (0.48 V at slow_cold), `reference_headroom` of at least 0.3 V (0.52 V at slow_cold), `p1db_settle` of at most 0.05 dB (0.0031 dB at worst), and `max_input_3g1`, `max_input_6g5` and `max_input_10g6`, the largest RF input at each carrier at which every npn13G2 stays at or under 1.6 V, of at least -3 dBm (-1 dBm at 3.1 GHz at slow_cold and at 6.5 GHz at tt, at least +3 dBm at 10.6 GHz). The band edges are held by `op1db_high_3g1` and `op1db_high_10g6` of at least 0 dBm at slow_hot (4.40 and 2.92 dBm) and `vce_peak_3g1` and `vce_peak_10g6` of at most 1.6 V at slow_cold (1.38 and 1.40 V), the corners where `make band-edge` finds each least. `k_high_above` and `k_low_above` hold Rollett K above 1.001 from 30 to 50 GHz (at least 1.26 and 1.30, both at fast_hot). With IREF at zero, `power_down` holds the mean supply power at or under 10 uW and `power_down_peak` the peak at or under 100 uW, both read from 1 us after IREF reaches zero (at most 0.084 uW and 1.15 uW, at slow_hot). For the model: `model_s21`, its S21 within 1 dB of the transistors' (0.18 dB at worst, at fast_cold), and `model_output_p1db`, its own P1dB of at least 0 dBm (4.26 dBm at slow_hot). The stretch row `op1db_low` of at least -6 dBm is met (0.22 dBm at slow_hot at least).

![S-parameters at tt](doc/plots/sparameters.png)
![Compression at tt](doc/plots/compression.png)

The two plots are written by `python3 -m nunap.plots build/release/spec` from the same run, at tt on the extracted core. The datasheet, `doc/datasheet.rst`, gives every figure of both ranges with its least, typical and greatest value.

## Layout

`make layout` draws the core with `layout/core.tcl` into `build/layout/core.gds`, which is never committed. The npn13G2 devices come from the kit's KLayout PCells, written by `layout/npn.py`, and every other device from Magic's sg13g2 generators. The core is 320.5 by 289.6 um (92,821 um2, with 3.39 pF of extracted wiring), larger than the planned 250 by 200 um. The bias generator carries 17.5 pF of Miller, filter and decoupling capacitance, the output match takes a column at the right edge, and the rail clamp takes a strip 32.5 um deep along the bottom edge. The clamp's rows are turned, so that their 66 um fingers run along the strip. Magic writes its rppd resistors without the EXTBlock layer, so `layout/extblock.py` adds it over each rppd after Magic has written the GDS.

`signoff run signoff/core.toml` on commit e7495b0 ended in SIGNOFF PASS with zero DRC errors, an LVS match, and `core_gain_high` of 12.45 dB at tt, 12.05 dB at slow_cold and 12.02 dB at fast_hot on the extracted core in the paddle package. Its planted fault, a via dropped from R1 in the layout, is caught by LVS.

![Drawn core](doc/plots/core_layout.png)

The plot is written by `make layout-plot` from the built GDS.

## Use

You need the machine's ngspice, the ihp-sg13g2 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. The two commands below do all the set-up, including a Python venv from `requirements.txt`.

```
make typical    # draw the core, then every bench at tt and the results table
make test       # draw the core, then pytest beside the whole sign-off of the core and the driver
```

In the table that `make typical` prints, "met on the schematic" means that some cells of the bench, such as the chokes and pads, were simulated from their schematics while the core was simulated from its drawn, extracted layout, and the line under the table names those cells as the closing line of each bench's log `build/typical.BENCH.log` gives them.

You also need Magic, Netgen, KLayout and OpenVAF, and `PYTHON_EXE` must name a Python with the klayout module. `make test` is what CI runs through `.ci/run`. It prints `signoff/pending`, the list of every row not met and every part of the specification not built yet, runs `signoff run` on `signoff/nunap.toml` with pytest, `signoff run signoff/core.toml` and `signoff run signoff/crossing.toml` beside it, prints their logs when the driver's run ends, and fails on SIGNOFF FAIL in any of the three configurations or on a failed test. The `.ci/run` on a clean clone of commit 6dbf51c took 1096 s (18.3 minutes) on an 8-core machine, under the 25 minutes that the project allows itself and the 30 minutes that CI aims at. All three configurations ended in SIGNOFF PASS, with `signoff/pending` empty. The driver's benches took 943 s of that and its planted faults 127 s. The run of commit a16bcde, with the same circuits and benches but for the model's datasheet curves, took 1098 s. Runs of one tree on this machine differ by several percent. The overdrive benches, one a carrier, now run side by side, and the P1dB drive was shortened before the band-edge rows and the crossing configuration were added.

The benches probe inner nets by their names in the extracted core (`xdut.xcore.xbias_ref2`, `xdut.xcore.xs2_mid_1`), so `power` and `p1db_high` need the drawn core and do not run with `--schematic`.

`make crossings` runs the shortest bench of each block at the six crossings that the corners leave out, with `crossings/nunap.toml` for the passive crossings, and writes `doc/crossings.rst`. It is not part of CI. Its last run, on commit 99ec70b, took about 15 minutes with three ngspice runs at a time, on the extracted core with the paddle package. Of 132 figures, 131 met their row, and every binding row is met at every crossing. The stretch row `flatness_high` misses with fast devices and slow passives at 85 C (1.15 dB). The crossing of slow devices with fast passives at -40 C, where the release before the rppd loads missed `gain_high` and `op1db_high`, is held in CI by `signoff/crossing.toml` (11.10 dB and 4.42 dBm).

`make paddle` sweeps the shared path from the paddle to the board over 0, 2, 5, 10 and 20 pH at the five corners with `sp_high` and `sp_low` and writes `doc/paddle.rst`, outside CI. On the extracted core every binding S-parameter row holds up to 10 pH, where Rollett K of the high range is 1.19 at fast_cold, and at 20 pH it falls to 0.96 there.

`make band-edge` runs `p1db_high_3g1`, `p1db_high` and `p1db_high_10g6` at the five corners and writes `doc/band_edge.rst`, outside CI. On commit 99ec70b the output P1dB is at least 4.40 dBm at 3.1 GHz, 4.20 dBm at 6.5 GHz and 2.92 dBm at 10.6 GHz, each least at slow_hot, and the peak Vce at most 1.40 V, at slow_cold. Draw the core once before you start several of these targets side by side, since each one draws it again and the GDS is missing while Magic writes it.

You can run one bench at one corner while you work:

```
signoff sim signoff/nunap.toml sp_high --corner tt --samples 0
```

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| `sp_high`, `sp_low` | `.sp` from 0.1 to 50 GHz in 50 MHz steps, Touchstone reduced by `nunap.post sp`, the locked figures from 0.1 to 30 GHz | gain_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db, group_delay_ps, group_delay_spread_ps, k_above_min (30 to 50 GHz) |
| `p1db_high` | eight drive levels at 6.5 GHz, -28 dBm as the gain reference and -13 to -1 dBm in 2 dB steps, 12 ns each after a 5 ns lead, last 3 ns read | op1db_dbm, vce_peak_v, settle_db |
| `p1db_low` | the same drive with RANGE low | op1db_dbm, vce_peak_v, settle_db |
| `p1db_high_3g1`, `p1db_high_10g6` | the same drive at 3.1 and 10.6 GHz | op1db_dbm, vce_peak_v, settle_db |
| `overdrive_3g1`, `overdrive_6g5`, `overdrive_10g6` | nine drive levels from -3 to +13 dBm in 2 dB steps, one carrier a bench, 5 ns each, every npn13G2 scanned | max_input_dbm |
| `power` | no drive, high range then low | pdc_high_mw, pdc_low_mw, iref_headroom_v, reference_headroom_v, iref_pin_v |
| `power_down` | IREF off at 50 ns and held at zero for 50 us, then a second run from the operating point at IREF zero, both read from 1 us after IREF reaches zero | pdc_off_uw, pdc_off_peak_uw |
| `burst` | IREF on at 5 ns, -25 dBm burst at 6.5 GHz from 105 ns | gain_db |
| `bias_step` | IREF on, RANGE low and high, IREF to 150 uA and back | overshoot_pct, range_ratio, settle_iref_ns, settle_range_ns |
| `two_tone` | 6.45 and 6.55 GHz at -28 dBm each, 30 ns settling, 20 ns read | oip3_dbm |
| `model` | command bench `python3 -m nunap.model_bench`: fits and drives the Verilog-A model against the transistors | op1db_error_db, op1db_dbm, s21_error_db, s11_error_db, s22_error_db |

The Python package `nunap/` reduces the bench outputs. It is tested in `tests/` on inputs with known answers, among them a tanh limiter for P1dB, an attenuator pad for K and abs(delta), unequal bands for the worst-point picker and a truncated Touchstone file.

## Model

`model/nunap.va` is a behavioural model of the packaged driver for OpenVAF, with the ports `rfin`, `rfout`, `vcc` and `gnd` and a `range` parameter. An input band-pass network, a transconductance with a resonant pole pair, a real pole and a zero built from internal nodes with `ddt`, a tanh limiter on the collector current, the output network and an inductance that returns the chip ground to `gnd` carry the gain, the match and the AM-AM compression. It uses no `cross`, `timer`, `transition`, `idtmod` or `absdelay`.

The `model` bench fits it at each corner. It simulates the transistors' S-parameters of both ranges through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` (so on the extracted core) and fits every small-signal element with `nunap.model_fit`. It then runs the two amplifier stages as a block at the driver's operating point and sets the limiter from the block's output at 1 dB compression, never from the stepped drive that it is compared with. It compiles the model, checks that it reflects less than it receives from 0.1 to 30 GHz, and drives the model and the transistors at 6.5 GHz with the levels of the P1dB benches, which it reads from `bench/p1db_drive.sp`. Its folder keeps the model cards (`model.inc`) and `curves.csv`, the model's compression out past 6 dB at 3.1, 6.5 and 10.6 GHz in both ranges. The run takes about two minutes a corner.

The planted slip `tests/faults/wrong_reference.patch` gives the stage-two reference QR2 eight emitters in the netlist and the layout. Stage two then runs far below its current, but the model's own P1dB stays just above 0 dBm (0.005 dBm at slow_hot), so the row `model_output_p1db` does not catch it. The 10.6 GHz output P1dB at slow_hot falls to -1.24 dBm, and the row `op1db_high_10g6` catches it.

## Datasheet and views

`make datasheet` runs the whole `signoff run signoff/nunap.toml` and writes `doc/datasheet.rst` and its plots `doc/plots/datasheet_*.png` from that one run with `python3 -m nunap.datasheet`, which fills `doc/datasheet.template.rst`. `make datasheet RUN=folder` writes them from an existing run folder. `make views` writes a Touchstone file for each range at each corner into `build/views/`, with comment lines that name the corner, the netlist and any row that the corner misses.

## Open items

`signoff/pending` is empty. Nothing binding is missed at the five corners, over the mismatch samples or at the crossings, and the stretch rows are met at the five corners. Outside CI, `flatness_high` misses at one crossing (1.15 dB with fast devices and slow passives at 85 C), and the 10.6 GHz output P1dB with slow devices and fast passives at 85 C is 1.85 dBm, over the 0 dBm limit but under the 2 dBm that the margin step aimed at, after three values of RT were tried ("Output P1dB at slow devices with fast passives at 85 C" in `doc/design_notes.rst`). With fast devices and slow passives at -40 C the peak Vce at 10.6 GHz is 1.505 V, under the 1.6 V limit but over the 1.5 V target, in the same note. The design review table is in `doc/design_review.rst`, the failures met while designing are in `doc/design_notes.rst`, the crossings are in `doc/crossings.rst`, the paddle sweep is in `doc/paddle.rst` and the band-edge compression is in `doc/band_edge.rst`.
