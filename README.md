# Jeweltx

Jeweltx is the 2.44 GHz transmit output driver of a Bluetooth Low Energy radio on IHP SG13G2. It takes a complementary LO and drives the primary of a centre-tapped transformer balun whose secondary feeds a 50 Ohm antenna port. The two halves of the driver are identical and switch in antiphase, so their even harmonics flow in common mode into the centre tap and cancel at the secondary. That balance is what lets the radio drop its external harmonic filter. Weak cross-coupled inverters between the two LO chains hold the phases 180 degrees apart, and a replica bias, switched by the same LO drive as the units, sets the unit current. The driver runs from 1.08 to 1.32 V and has two power ranges about 20 dB apart and a 4-bit power code.

Every block is hand-written SPICE with sg13_lv transistors and the kit's rppd resistors and MIM capacitors. The output stage and the range attenuator are drawn from the kit's PCells by layout/draw.py. The balun, the LO source and the antenna load are bench models outside the IP.

## Block diagram

```
          50 Ohm      +-----------+ GATEP<14:0> +--------------+ DRAINP  +------------------+ OUTP  +-------+
LOP ---/\/\/--------->|           |------------>|              |-------->|                  |------>|       |
                      | lo_buffer |             | output_stage |         | range_attenuator |       | balun |--> ANT, 50 Ohm
LON ---/\/\/--------->|           |------------>|              |-------->|                  |------>|  CT   |
          50 Ohm      +-----------+ GATEN<14:0> +--------------+ DRAINN  +------------------+ OUTN  +---+---+
                            ^ EN, CODE<3:0>       ^ CODE<3:0>               ^ EN, RANGE                 |
                            | REPLICAP, REPLICAN  | VCAS                                               VDD
                      +--------------+            |
EN ------------------>| cascode_bias |------------+
                      +--------------+
```

| Block | File | Contents |
|---|---|---|
| jeweltx | ip/jeweltx.sp | top level with the estimated wire loads between blocks and the attenuator's well junctions |
| well_junctions | ip/well_junctions.sp | the attenuator's n-well junctions to the substrate, which the extraction leaves out, for the top level and the attenuator benches |
| lo_buffer | ip/lo_buffer.sp | two tapered inverter chains with a NAND on EN, cross-coupled inverters between the chains, one driver per unit gate behind a header for each group, and a driver for each replica gate |
| output_stage | ip/output_stage.sp | 15 cascoded unit cells a half in groups of 1, 2, 4 and 8, with the code switches that park a group's cascode gates at VDD |
| range_attenuator | ip/range_attenuator.sp | switched rppd pi for the low range, its midpoint divider, and the tuning capacitor |
| cascode_bias | ip/cascode_bias.sp | rppd into two replica unit cells, one on each LO phase, for VCAS, with EN power-down |

## Results

These figures come from `signoff sim signoff/jeweltx.toml tx code_step --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`, `signoff sim signoff/jeweltx.toml mc --corner slow_cold --samples 12` and `make records-model`, which runs the `model` and `agree` benches at the five corners. These are the benches that `make test` judges. The transistor figures simulate the merged extraction of the drawn output stage and range attenuator with the schematic of lo_buffer and cascode_bias, and the bench balun tuned for 150 Ohm differential. The rows marked model come from the Verilog-A model with the parameters that the `model` bench took from block runs at the same corner.

| Figure | Specification | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Output power, high range, code 15 (dBm) | at least -3 | 1.64 | -1.73 | -1.85 | 4.35 | 4.04 |
| Low range below high range, code 15 (dB) | 18 to 22 | 20.22 | 19.64 | 19.50 | 20.64 | 20.74 |
| Last step, code 14 to 15 (dB) | | 0.570 | 0.575 | 0.577 | 0.571 | 0.588 |
| HD2, high range, code 15 (dBm) | at most -45 | -58.3 | -59.1 | -59.2 | -75.5 | -63.9 |
| HD2, worst of 12 mismatch samples (dBm) | at most -43 | | -43.3 | | | |
| HD3, high range, code 15 (dBm) | stretch, at most -41.2 | -28.2 | -36.0 | -35.7 | -23.6 | -24.4 |
| Supply power, high range, code 15 (mW) | at most 16 at tt | 15.11 | 9.62 | 9.87 | 21.77 | 21.72 |
| Drain efficiency (%) | stretch, at least 15 | 15.1 | 12.0 | 11.2 | 18.5 | 17.4 |
| Carrier with EN high over EN low (dB) | at least 40 | 180 | 173 | 168 | 191 | 184 |
| Output power, low range, code 15 (dBm) | | -18.58 | -21.37 | -21.35 | -16.30 | -16.70 |
| Supply current with EN low (uA) | 20 at tt, own row | 4.14 | 3.98 | 4.05 | 4.23 | 6.02 |
| Peak device voltage of an on unit (V) | 1.65, own row | 1.250 | 1.143 | 1.124 | 1.491 | 1.394 |
| Peak device voltage of a parked unit, code 14 (V) | 1.65, own row | 1.158 | 1.073 | 1.111 | 1.055 | 1.138 |
| Peak device voltage of an attenuator switch (V) | 1.65, own row | 1.205 | 1.085 | 1.086 | 1.324 | 1.323 |
| Off shunt switch margin under \|Vth\| (V) | 0.1, own row | 0.293 | 0.436 | 0.339 | 0.251 | 0.144 |
| VCAS time constant after code 7 to 8 (ns) | 1, own row | 0.71 | 0.48 | 0.54 | 0.39 | 0.50 |
| Drain DC level, high and low range (V) | | 1.18, 1.08 | 1.07, 0.99 | 1.07, 0.99 | 1.30, 1.16 | 1.30, 1.16 |
| Power steps, code 4 to 15, high range (dB, model) | 0.3 to 2.5 | 0.574 to 1.912 | 0.582 to 1.920 | 0.583 to 1.922 | 0.568 to 1.905 | 0.571 to 1.909 |
| Power steps, code 4 to 15, low range (dB, model) | 0.3 to 2.5 | 0.590 to 1.929 | 0.593 to 1.932 | 0.593 to 1.932 | 0.589 to 1.927 | 0.590 to 1.929 |
| Model minus transistors, high range, code 15 (dB, model and extracted) | -0.5 to 0.5 | +0.018 | +0.039 | +0.041 | +0.027 | +0.027 |
| Model minus transistors, low range, code 15 (dB, model and extracted) | -0.5 to 0.5 | +0.162 | +0.206 | +0.164 | +0.163 | +0.144 |
| Load-line loss at code 15, high and low range (dB, model) | | 0.39, 0.13 | 0.27, 0.10 | 0.25, 0.09 | 0.49, 0.16 | 0.44, 0.14 |

With EN low the carrier at the antenna is at the simulator's numerical floor, so the keyed figure says only that no path was found. The full table of a run is in build/signoff/jeweltx/spec/table.md after `make test`. The items not met yet stand in signoff/pending with their reasons and best figures: the stretch rows, the n-well junctions that the extraction leaves out (a row that starts with 'tool:', with the kit's diodes standing in at the top level), and three design budgets (supply power at tt, HD2 of the worst mismatch sample, and the buffer's skew under mismatch). doc/design_notes.md gives the analysis and the attempts behind each of them, and doc/design_review.rst the findings of the reviews with the run that covers each. doc/datasheet.md is the user's datasheet, with every figure, its run and its source, and the curves.

### Switching RANGE and EN

After EN rises the carrier is within 0.2 dB of its final level in 2.7 ns at fast_cold and 4.9 ns at slow_hot. After a change of RANGE it takes 31.7 to 57.2 ns, and HD2 stays under -45 dBm through every change (`make switching`, extracted). Allow 5 ns after EN rises and 60 ns after a change of RANGE, and change RANGE with EN low, because the carrier passes through every level between the ranges meanwhile. doc/datasheet.md gives the table with the device peaks during each change.

## Layout

`make layout` draws the output stage and the range attenuator from the kit's SG13G2 PCells into build/layout/, and `make extract` extracts them and merges each transistor's fingers for the whole-circuit benches. Each block has its own sign-off configuration with DRC, LVS, its own row and a planted fault. A unit that the netlist lacks is drawn as a dummy, so a slip in ip/output_stage.sp reaches the drawn and extracted stage. `make layout` also draws the HD3 trap's four MIMs and its bleed resistor from the sizes in ip/hd3_trap.sp, mirrored about the axis of the halves, with a pad on TopMetal1 and TopMetal2 for each inductor and a substrate ring. The bleed resistor lies on the axis itself, from trap_mid to the ring. The trap's inductors stay lumped in ip/trap_inductors.sp.

| Block | Size (um) | Area (um²) | Own row, extracted, five corners | Planted fault |
|---|---|---|---|---|
| output_stage | 200.35 by 22.00 | 4408 | imbalance of the halves' drain currents 0.04 to 0.15%, against ±1% | one unit left out of the N half, caught by LVS; half of group 3 deleted from the netlist, caught by the model's steps_high in signoff/jeweltx.toml |
| range_attenuator | 229.30 by 48.80 | 11190 | ratio of the ranges 19.42 to 20.47 dB, against 19 to 21 dB, and drain balance in the low range -0.32 to -0.08%, against ±1%, on its merged extraction | the P series arm at half its width, caught by the balance row |
| hd3_trap | 68.23 by 101.54 | 6928 | depth of the trap's and blockers' notches between 2.5 f0 and 3.5 f0, less their loss at f0, 26.92 to 27.27 dB, against at least 24 dB, with the lumped inductors (the rejection at 3f0 itself reads 13.8 to 26.9 dB) | both trap MIMs at 0.7 of their area, caught by the notch row at 17.43 to 17.76 dB |

The hd3_trap row comes from `signoff run signoff/hd3_trap.toml` after `make layout extract`, on the extracted layout at the five corners, and its fault figures from the same run's fault check. The pictures are drawn by layout/picture.py from build/layout.

![Output stage layout](doc/output_stage_layout.png)

![Range attenuator layout](doc/range_attenuator_layout.png)

![HD3 trap layout](doc/hd3_trap_layout.png)

## Using the project

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command that this project is judged by. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

Run the whole circuit at the typical corner. It prints every figure of the `tx` bench:

    make sim

Run the harmonic measurement's tests and the whole sign-off, then print the open items:

    make test

`make window`, `make buffer` and `make attenuator` run one block bench at the typical corner, and `make mc` runs the twelve mismatch samples at slow_cold. `make crossed` runs the block benches at the crossed corners recorded in doc/design_notes.md, outside CI. `.ci/run` installs what the project needs and calls `make test`.

`make model` compiles the Verilog-A model model/jeweltx.va with OpenVAF into build/model/jeweltx.osdi, which every simulation of signoff/jeweltx.toml loads. The `model` bench takes the model's parameters from block runs at a corner and runs the model over codes 4 to 15, and the `agree` bench compares it with the whole circuit at code 15:

    signoff sim signoff/jeweltx.toml model agree --corner tt

The long records of the datasheet run outside CI into doc/records, as doc/records/README.md describes. `make records-model` runs the model and agree benches at the five corners and evaluates the model over code, supply, temperature and the mismatch samples. `make records-transistors` runs the transistor points and mismatch samples, `make loadpull` and `make switching` the antenna mismatch and the pin changes, and `make plots` draws the datasheet's curves from the records. doc/datasheet.md is written from those records and from `make test`.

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
| benches/tx.sp | whole circuit at code 15 in the high range, at code 14, in the low range and with EN low at codes 15, 14 and 0 |
| benches/code_step.sp | whole circuit, a code step from 7 to 8, VCAS and cascode gate recovery |
| benches/mc.sp | whole circuit, high range, code 15, one mismatch sample |
| benches/window.sp | DC bench of the bias and one unit cell, for the power window |
| benches/lo_buffer.sp | skew, duty cycle and power of the LO buffer loaded by the output stage |
| benches/range_attenuator.sp | ratio, loss, DC drop and switch margins of the attenuator |
| benches/attenuator_ratio.sp | ratio and low-range drain balance, the attenuator's own row |
| benches/stage_balance.sp | balance of the output stage's halves, its own row and the model's imbalance |
| benches/harmonics.py | carrier, HD2 and HD3 from the raw file of tx and mc |
| benches/model.py | the `model` and `agree` command benches: block runs, the model's card, the model over codes 4 to 15, the whole circuit at code 15 |
| benches/model_bias.sp, model_load.sp, model_drive.sp | block runs of the model's parameters: operating points, AC of the load with the HD3 trap at f0, 2f0 and 3f0, the stage's drive and the unit gates' skew with its drains at VDD, and the drive with its drains forced |
| benches/model_sweep.sp, model_whole.sp | the compiled model over codes 4 to 15 in both ranges, and the whole circuit at code 15 in both ranges |
| benches/power_code.sp | whole circuit at codes 4, 8 and 12 in both ranges, for the records |
| benches/load_pull.sp | whole circuit at code 15 with the antenna at VSWR 2:1 at four phases and a bisection of the VSWR, for the records |
| benches/switching.sp | whole circuit while EN and RANGE change in one run, for the records |
| benches/settling.py | carrier and HD2 in sliding windows, and the settling time after each change |
| benches/peaks.sp, peak_nodes.sp | the device peak functions and the nodes that tx, the load-pull and the switching benches read |
| benches/spectrum.py | carrier and harmonics up to the fifth from a raw file, for the records |

benches/stimulus.sp holds the LO, supplies, pins, balun and antenna that tx and mc share, and benches/balun.sp is the bench balun.

## Run time

A whole CI run, `.ci/run` on a fresh clone of main with CI=true and an empty HOME, took 24.8 minutes of wall time on this 8-core machine, of which `make test` took 1451 s, inside the 30 minute budget. The signoff run of signoff/jeweltx.toml took 1033 s for its rows and 166 s for its planted fault, and the two drawn blocks took 1.3 and 3.1 minutes with theirs.

Its run folders, each timed from the first file that signoff wrote there to the last, add up to 146 core-minutes of simulation:

| Bench | Core-minutes |
|---|---|
| tx, five corners | 46.0 |
| agree, five corners | 32.9 |
| mc, twelve samples | 23.5 |
| model, five corners | 11.7 |
| code_step, five corners | 10.9 |
| model under fault_half_group | 10.3 |
| ratio and balance of the drawn blocks, with the attenuator's fault | 10.5 |

The whole run took 150 CPU-minutes, by the shell's `time`. On 2 cores that is at least 75 minutes, against the 100 minute budget. A run on 2 cores was not made.

## References

The HD2 relation for imbalance between the halves follows the thesis Low-Power and Small-Area RF Transceiver Front-End with Direct Antenna Interface, section 3.2.3. The device voltage limit of 1.65 V is from the IHP SG13G2 process specification, section 2.1.
