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

All figures below come from one `signoff run signoff/nunap.toml` on the schematic (transistor level, no layout extracted yet), at the five corners of the locked limits file: tt, slow_cold and slow_hot (ss, 1.71 V), fast_cold and fast_hot (ff, 1.89 V), at -40 C and 85 C. Mismatch rows use 10 fixed-seed samples.

| Row | Limit | tt | Worst over corners |
|---|---|---|---|
| gain_high (S21, 3.1 to 10.6 GHz) | at least 9 dB | 16.12 dB | 15.63 dB at slow_hot |
| gain_low | at least 5 dB | 13.99 dB | 13.33 dB at fast_cold |
| s11_high, s11_low | at most -7 dB | -16.19 dB | -9.54 dB at fast_cold |
| s22_high, s22_low | at most -7 dB | -13.89 dB, -15.04 dB | -11.24 dB at fast_cold |
| op1db_high (6.5 GHz) | at least 0 dBm | 3.13 dBm | 2.02 dBm at slow_cold |
| k_high, k_low (0.1 to 30 GHz) | above 1.001 | 89.2, 111.0 | 52.9 at fast_cold |
| delta_high, delta_low | below 0.999 | 0.979 | 0.981 at slow_hot |
| pdc_high, pdc_low | at most 50 mW, 30 mW | 34.74 mW, 22.73 mW | tt only |
| vce_peak (every npn13G2 at P1dB) | at most 1.6 V | 1.39 V | 1.49 V at slow_cold |
| burst_gain_tt, burst_gain | at least 9 dB | 17.33 dB | 16.89 dB at slow_hot |
| bias_overshoot | at most 10 % | 8.55 % | 22.2 % at fast_cold, not met |
| op1db_high_mismatch (slow_cold) | at least 0 dBm | | 1.35 dBm |
| gain_high_mismatch, gain_low_mismatch | at least 9 dB, 5 dB | | 15.70 dB, 13.32 dB |
| pdc_high_mismatch, pdc_low_mismatch | at most 50 mW, 30 mW | | 36.86 mW, 24.09 mW |
| model_op1db | at most 1 dB | not built | |
| flatness_high (stretch) | at most 1 dB | 0.67 dB | 0.99 dB at fast_cold |
| oip3_high (stretch, tt) | at least 10 dBm | 12.88 dBm | tt only |

The project adds its own rows for the design review: `range_ratio` from 0.4 to 0.6 (0.513 at tt, 0.51 to 0.56 over corners, 0.48 to 0.53 over samples), `iref_headroom` of at least 0.3 V (0.52 V at tt, 0.33 V at slow_cold) and `p1db_settle` of at most 0.05 dB (0.0013 dB at worst).

![S-parameters at tt](doc/plots/sparameters.png)
![Compression at tt](doc/plots/compression.png)

The plots are written by `python3 -m nunap.plots` from the same run.

## Use

You need the machine's ngspice, the ihp-sg13g2 kit under `$PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. The two commands below do all the set-up, including a Python venv from `requirements.txt`.

```
make typical    # every bench at tt, then the results table
make test       # pytest, then the whole signoff run
```

`make test` is what CI runs through `.ci/run`. It prints `signoff/pending`, the list of every row not met and every part of the specification not built yet, and fails on SIGNOFF FAIL. The last whole `.ci/run` on a clean clone took 345 s on an 8-core machine, of which the sign-off of the rows took 310 s.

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

`signoff/pending` lists what is not done. The drawn core, the Verilog-A model with its bench and row, the datasheet, and the layout and model faults are not built yet, and `bias_overshoot` is missed at fast_cold. The design review table is in `doc/design_review.rst`, and the failures met while designing are in `doc/design_notes.rst`.
