# Jeweltx

Jeweltx is the 2.44 GHz transmit output driver of a Bluetooth Low Energy radio on IHP SG13G2. It takes a complementary LO and drives the primary of a centre-tapped transformer balun whose secondary feeds a 50 Ohm antenna port. The two halves of the driver are identical and switch in antiphase, so their even harmonics flow in common mode into the centre tap and cancel at the secondary. That balance is what lets the radio drop its external harmonic filter. Weak cross-coupled inverters between the two LO chains hold the phases 180 degrees apart, and a replica bias sets the unit current. The driver runs from 1.08 to 1.32 V and has two power ranges about 20 dB apart and a 4-bit power code.

Every block is hand-written SPICE with sg13_lv transistors and the kit's rppd resistors and MIM capacitors. The balun, the LO source and the antenna load are bench models outside the IP.

## Block diagram

```
          50 Ohm      +-----------+ GATEP<14:0> +--------------+ DRAINP  +------------------+ OUTP  +-------+
LOP ---/\/\/--------->|           |------------>|              |-------->|                  |------>|       |
                      | lo_buffer |             | output_stage |         | range_attenuator |       | balun |--> ANT, 50 Ohm
LON ---/\/\/--------->|           |------------>|              |-------->|                  |------>|  CT   |
          50 Ohm      +-----------+ GATEN<14:0> +--------------+ DRAINN  +------------------+ OUTN  +---+---+
                            ^ EN                  ^ CODE<3:0>               ^ RANGE                     |
                            |                     | VCAS, VOFF                                         VDD
                      +--------------+            |
EN ------------------>| cascode_bias |------------+
                      +--------------+
```

| Block | File | Contents |
|---|---|---|
| jeweltx | ip/jeweltx.sp | top level with estimated wire loads |
| lo_buffer | ip/lo_buffer.sp | two tapered inverter chains with a NAND on EN, cross-coupled inverters between the chains, one driver per unit gate |
| output_stage | ip/output_stage.sp | 15 cascoded unit cells a half in groups of 1, 2, 4 and 8, with the code switches |
| range_attenuator | ip/range_attenuator.sp | switched rppd pi for the low range and the tuning capacitor |
| cascode_bias | ip/cascode_bias.sp | rppd divider into a replica unit cell for VCAS, a tap for VOFF, EN power-down |

## Results

These figures come from `signoff run signoff/jeweltx.toml` on the schematic of every block, with the bench balun tuned for 150 Ohm differential. The run is the bench `tx` at each corner and the bench `mc` for the twelve mismatch samples. None of them comes from an extracted layout or from a model yet.

| Figure | Specification | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Output power, high range, code 15 (dBm) | at least -3 | 0.07 | -5.08 | -4.76 | 3.18 | 2.51 |
| Low range below high range, code 15 (dB) | 18 to 22 | 20.19 | 19.53 | 19.32 | 20.75 | 20.34 |
| HD2, high range, code 15 (dBm) | at most -45 | -62.1 | -62.1 | -62.3 | -73.5 | -66.0 |
| HD2, worst of 12 mismatch samples (dBm) | at most -43 | | -41.9 | | | |
| HD3, high range, code 15 (dBm) | stretch, at most -41.2 | -30.1 | -45.6 | -43.1 | -24.3 | -24.4 |
| Supply power, high range, code 15 (mW) | at most 16 at tt | 12.54 | 6.68 | 7.10 | 19.18 | 19.26 |
| Drain efficiency (%) | stretch, at least 15 | 11.3 | 7.5 | 7.3 | 14.3 | 12.1 |
| Carrier with EN high over EN low (dB) | at least 40 | 237 | 228 | 225 | 249 | 237 |
| Output power, low range, code 15 (dBm) | | -20.13 | -24.61 | -24.07 | -17.57 | -17.83 |
| Supply current with EN low (uA) | budget 20 | 0.16 | 0.07 | 0.11 | 0.22 | 1.26 |
| Parked cascode drain-source peak, code 14 (V) | 1.65, own row | 1.496 | 1.325 | 1.249 | 1.759 | 1.638 |
| On cascode drain-source peak, code 15 (V) | 1.65, own row | 1.207 | 1.028 | 0.964 | 1.469 | 1.347 |
| Parked cascode gate-drain peak, code 14 (V) | 1.65, own row | 1.251 | 0.990 | 1.003 | 1.509 | 1.478 |
| Drain DC level, high and low range (V) | | 1.18, 1.07 | 1.07, 1.01 | 1.07, 1.00 | 1.30, 1.15 | 1.30, 1.15 |
| Power steps, code 4 to 15, and model agreement | 0.3 to 2.5 dB, 0.5 dB | not built | | | | |

With EN low the carrier at the antenna is at the simulator's numerical floor, near -235 dBm, so the keyed figure says only that no path was found. The full table of a run is in build/signoff/jeweltx/spec/table.md after `make test`. The rows not met yet are the output power at the slow corners, HD2 of the worst mismatch samples and the parked cascode's voltage at fast_cold. They stand in signoff/pending with their reasons and best figures, and doc/design_notes.md gives the analysis and the attempts behind each of them.

## Using the project

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

Run the whole circuit at the typical corner. It prints every figure of the `tx` bench:

    make sim

Run the harmonic measurement's tests and the whole sign-off, then print the open items:

    make test

`make window`, `make buffer` and `make attenuator` run one block bench at the typical corner, and `make mc` runs the twelve mismatch samples at slow_cold. `.ci/run` installs what the project needs and calls `make test`.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, typical 1.20 V |
| VSS | ground | |
| LOP, LON | input | complementary LO, 0 to VDD, 2.44 GHz, from 50 Ohm per side |
| EN | input | high enables the driver; low parks the LO gates, pulls VCAS to VSS and stops the divider current |
| RANGE | input | high selects the high range; low switches in the attenuator |
| CODE0 to CODE3 | input | binary power code with weights 1, 2, 4 and 8; a high bit turns its group on |
| OUTP, OUTN | output | to the ends of the balun primary, whose centre tap is at VDD |

The subcircuit is `jeweltx VDD VSS EN RANGE CODE0 CODE1 CODE2 CODE3 LOP LON OUTP OUTN`.

## Benches

| Bench | What it runs |
|---|---|
| benches/tx.sp | whole circuit at code 15 in the high range, at code 14, in the low range and with EN low |
| benches/mc.sp | whole circuit, high range, code 15, one mismatch sample |
| benches/window.sp | DC bench of the bias and one unit cell, for the power window |
| benches/lo_buffer.sp | skew, duty cycle and power of the LO buffer loaded by the output stage |
| benches/range_attenuator.sp | ratio, loss, DC drop and switch margins of the attenuator |
| benches/harmonics.py | carrier, HD2 and HD3 from the raw file of tx and mc |

benches/stimulus.sp holds the LO, supplies, pins, balun and antenna that tx and mc share, and benches/balun.sp is the bench balun.

## Run time

One whole-circuit transient of 10 ns at a 1 ps maximum step takes about 66 s on one core at the typical corner: the tx bench's four runs (36 ns in all) took 263 s at tt. `signoff run signoff/jeweltx.toml` takes 5 min 8 s of wall time on 8 cores and 36 min of CPU time, so it stays within the 30 minute budget on 8 cores. Two whole CI runs, `.ci/run` on a fresh clone with its installs, took 305 s and 369 s of wall time on this 8-core machine, of which `make test` took 287 s and 345 s. On 2 cores the same 36 minutes of CPU time would take about 20 minutes, an estimate that was not run.

## References

The HD2 relation for imbalance between the halves follows the thesis Low-Power and Small-Area RF Transceiver Front-End with Direct Antenna Interface, section 3.2.3. The device voltage limit of 1.65 V is from the IHP SG13G2 process specification, section 2.1.
