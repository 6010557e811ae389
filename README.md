# Nunap

Nunap is a two-range ultra-wideband transmit driver IP for a wireless microcontroller on IHP SG13G2. In its high range it gives more than 9 dB of gain from 3.1 to 10.6 GHz into 50 ohm with an output 1 dB compression point above 0 dBm, and it drives the antenna for ranging bursts. The low range halves the output stage current when the link is short and the battery matters. The whole band is covered with only two inductors, by wideband RLC matching at the input and a multi-level RLC network at the output.

## Design

The driver is two npn13G2 cascode stages. A wideband RLC band-pass (C1, the rsil shunt R1, the bias choke L1 and the AC ground C2) matches the input, stage one drives a resistive rsil load, and stage two sits on the collector choke L2. At the output, RT in series with CT terminates the collector resistively in band, and CC couples it through the pad and bond wire. A bias generator mirrors the reference current IREF into both stages, and the RANGE pin switches a second reference device into the stage-two mirror.

```
              L1 (choke, Q 8)                      VCC             VCC
              |         |                           |               |
RFIN -bond-pad- C1 --+--+-- Q1a/Q1b --+-- CI --+-- Q2a/Q2b x4 --+---- L2 (choke, Q 8)
                     R1   (stage one)  RL1     RB2 (stage two)  |
                     |                         |                +-- RT -- CT -- GND
                 cold1 + C2 (behind Riso)     line2             +-- CC --+-- pad -- bond -- RFOUT
                     |_________________________|
                          bias generator (IREF, RANGE, VCAS1, VCAS2)
```

Each block is one hand-written SPICE subcircuit under `ip/`, and each device carries the reason for its size beside it.

| File | Block | Contents |
|---|---|---|
| `ip/nunap.sp` | top | core, L1, output network, input pad |
| `ip/core.sp` | core | bias, stage one, stage two, C1, R1, C2, Riso, CI, RB2, VCC decoupling |
| `ip/bias.sp` | bias generator | QR1 for IREF, line buffers, the stage-two reference legs, range switch, VCAS generators |
| `ip/stage1.sp` | stage one | Q1a, Q1b (Nx 8), RL1, emitter and cascode base resistors |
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
| GND | ground | 0 V | ground |
| IREF | input | 200 uA into the pin, pin at least 0.3 V below VCC | reference current, zero to power down |
| RANGE | input | 0 or VCC, on-chip pull-down | 1 selects the high range, 0 or open the low range |

Every bench feeds VCC through two bond wires and GND through four (0.4 nH and 0.2 ohm each), IREF from a 200 uA source with 100 kohm in parallel, RANGE through 1 kohm with 100 ps edges, and RF through 50 ohm ports.

## Results

The figures below come from one `signoff run signoff/nunap.toml` (run `build/run_ext2`) with the core drawn in Magic and extracted with capacitance only. The chokes, the output network and the pads stay schematic. The run covers the five corners of the locked limits file: tt, slow_cold and slow_hot (ss, 1.71 V), fast_cold and fast_hot (ff, 1.89 V), at -40 C and 85 C. Mismatch rows use 10 fixed-seed samples. It ended in SIGNOFF OPEN, because only `model_op1db` is open.

| Row | Limit | tt | Worst over corners |
|---|---|---|---|
| gain_high (S21, 3.1 to 10.6 GHz) | at least 9 dB | 15.98 dB | 15.52 dB at fast_cold |
| gain_low | at least 5 dB | 13.63 dB | 13.16 dB at fast_cold |
| s11_high, s11_low | at most -7 dB | -16.22 dB, -16.23 dB | -9.46 dB at fast_cold |
| s22_high, s22_low | at most -7 dB | -12.00 dB, -12.44 dB | -10.09 dB at fast_cold |
| op1db_high (6.5 GHz) | at least 0 dBm | 3.80 dBm | 2.96 dBm at fast_cold |
| k_high, k_low (0.1 to 30 GHz) | above 1.001 | 24.96, 32.49 | 13.44 at fast_cold |
| delta_high, delta_low | below 0.999 | 0.978, 0.979 | 0.984 at fast_hot |
| pdc_high, pdc_low | at most 50 mW, 30 mW | 38.18 mW, 24.37 mW | tt only |
| vce_peak (every npn13G2 at P1dB) | at most 1.6 V | 1.21 V | 1.40 V at fast_cold |
| burst_gain_tt, burst_gain | at least 9 dB | 17.28 dB | 16.90 dB at slow_cold |
| bias_overshoot | at most 10 % | 2.98 % | 7.31 % at fast_cold |
| op1db_high_mismatch (slow_cold) | at least 0 dBm | | 2.71 dBm |
| gain_high_mismatch, gain_low_mismatch | at least 9 dB, 5 dB | | 15.62 dB, 13.18 dB |
| pdc_high_mismatch, pdc_low_mismatch | at most 50 mW, 30 mW | | 41.40 mW, 26.02 mW |
| model_op1db | at most 1 dB | not built | |
| flatness_high (stretch) | at most 1 dB | 0.76 dB | 1.15 dB at fast_cold, not met |
| oip3_high (stretch, tt) | at least 10 dBm | 13.74 dBm | tt only |

The project adds its own rows for the design review: `range_ratio` from 0.4 to 0.6 (0.502 at tt, 0.500 to 0.518 over corners, 0.462 to 0.518 over samples), `iref_headroom` of at least 0.3 V (0.68 V at tt, 0.49 V at slow_cold), `reference_headroom`, the stage-two reference collector below VCC, of at least 0.3 V (0.73 V at tt, 0.54 V at slow_cold), and `p1db_settle` of at most 0.05 dB (0.0014 dB at worst). At tt the stages draw 3.9 mA and 15.9 mA, against the planned 4 and 16 mA.

Note that signoff's own table and `values.csv` from this run say "schematic" for every figure, although the run's note and the figures show that the core was simulated from its extracted netlist (sp_high at tt gives 15.9847 dB here and in the core's configuration, whose table says "layout"). The figures above are therefore marked as extracted by this page, not by signoff's table.

![S-parameters at tt](doc/plots/sparameters.png)
![Compression at tt](doc/plots/compression.png)

The two plots are written by `python3 -m nunap.plots build/run_ext2/spec` from the same run, at tt on the extracted core.

## Layout

`make layout` draws the core with `layout/core.tcl` into `build/layout/core.gds`, which is never committed. The npn13G2 devices come from the kit's KLayout PCells, written by `layout/npn.py`, and every other device from Magic's sg13g2 generators. The core is 258.3 by 257.2 um (66,424 um2, with 1.93 pF of extracted wiring), larger than the planned 250 by 200 um, because the bias generator carries 17.5 pF of Miller, filter and decoupling capacitance.

`signoff run signoff/core.toml` (run `build/run_core2`) ends in SIGNOFF PASS: zero DRC errors, an LVS match, and `core_gain_high` of 15.98 dB at tt, 15.54 dB at slow_cold and 15.85 dB at fast_hot on the extracted core. Its planted fault, a via dropped from R1 in the layout script, is caught by LVS.

![Drawn core](doc/plots/core_layout.png)

The plot is written by `make layout-plot` from the built GDS.

## Use

You need the machine's ngspice, the ihp-sg13g2 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. The two commands below do all the set-up, including a Python venv from `requirements.txt`.

```
make typical    # draw the core, then every bench at tt and the results table
make test       # draw the core, pytest, then the whole sign-off of the core and the driver
```

You also need Magic, Netgen and KLayout, and `PYTHON_EXE` must name a Python with the klayout module. `make test` is what CI runs through `.ci/run`. It prints `signoff/pending`, the list of every row not met and every part of the specification not built yet, runs `signoff run` on `signoff/core.toml` and then on `signoff/nunap.toml`, and fails on SIGNOFF FAIL in either. The last whole `.ci/run` on a clean clone of commit e9444f9 took 858 s on an 8-core machine and ended with SIGNOFF PASS for the core and SIGNOFF OPEN for the driver, whose only open row is `model_op1db`.

The benches probe inner nets by their names in the extracted core (`xdut.xcore.xbias_ref2`, `xdut.xcore.xs2_mid_1`), so `power` and `p1db_high` need the drawn core and do not run with `--schematic`.

`make crossings` runs the shortest bench of each block at the six crossings that the corners leave out, with `crossings/nunap.toml` for the passive crossings, and writes `doc/crossings.rst`. It is not part of CI. Its last run took 13.5 minutes with three ngspice runs at a time, on the extracted core. Every binding and own row was met there, and only the stretch row `flatness_high` missed, at 1.43 dB and 1.10 dB with slow devices and fast passives.

You can run one bench at one corner while you work:

```
signoff sim signoff/nunap.toml sp_high --corner tt --samples 0
```

## Benches

| Bench | Analysis | Figures |
|---|---|---|
| `sp_high`, `sp_low` | `.sp` from 0.1 to 30 GHz in 50 MHz steps, Touchstone reduced by `nunap.post sp` | gain_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db |
| `p1db_high` | eight drive levels at 6.5 GHz from -28 to -7 dBm, 30 ns each, last 20 periods read | op1db_dbm, vce_peak_v, settle_db |
| `power` | no drive, high range then low | pdc_high_mw, pdc_low_mw, iref_headroom_v |
| `burst` | IREF on at 5 ns, -25 dBm burst at 6.5 GHz from 105 ns | gain_db |
| `bias_step` | IREF on, RANGE low and high, IREF to 150 uA and back | overshoot_pct, range_ratio |
| `two_tone` | 6.45 and 6.55 GHz at -28 dBm each, 30 ns settling, 20 ns read | oip3_dbm |

The Python package `nunap/` reduces the bench outputs. It is tested in `tests/` on inputs with known answers, among them a tanh limiter for P1dB, an attenuator pad for K and abs(delta), unequal bands for the worst-point picker and a truncated Touchstone file.

## Open items

`signoff/pending` lists what is not done: the Verilog-A model with its bench and its row `model_op1db`, the model fault and the datasheet. The design review table is in `doc/design_review.rst`, the failures met while designing are in `doc/design_notes.rst`, and the crossings are in `doc/crossings.rst`.
