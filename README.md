# Jeweltx

Jeweltx is the 2.44 GHz transmit output driver of a Bluetooth Low Energy radio on IHP SG13G2. It takes a complementary LO and drives the primary of a centre-tapped transformer balun whose secondary feeds a 50 Ohm antenna port. The two halves of the driver are identical and switch in antiphase, so their even harmonics flow in common mode into the centre tap and cancel at the secondary. Two notches at 3f0 between the stage and the attenuator, a shunt trap across the drains and a blocker in series with each side, take out the third harmonic. Together they keep the second and third harmonics under the FCC 15.249 level at the five corners. HD3 exceeds that level at ss with a 1.32 V supply at -40 °C (-40.81 dBm), and the fifth harmonic exceeds it at the fast corners (-34.54 dBm at fast_cold), so the radio still needs a filter for them (doc/datasheet.md, known limits). Weak cross-coupled inverters between the two LO chains hold the phases 180 degrees apart, and a replica bias, switched by the same LO drive as the units, sets the unit current. The driver runs from 1.08 to 1.32 V and has two power ranges about 20 dB apart and a 4-bit power code.

Every block is hand-written SPICE with sg13_lv transistors and the kit's rppd resistors and MIM capacitors. The output stage, the range attenuator and the HD3 trap's capacitors are drawn from the kit's PCells by layout/draw.py. The trap's four inductors are lumped elements outside the drawn core, because the kit has no simulation model for its inductor PCells. The balun, the LO source and the antenna load are bench models outside the IP.

## Block diagram

```
          50 Ohm      +-----------+ GATEP<14:0> +--------------+ DRAINP  +----------+ LINKP  +------------------+ OUTP  +-------+
LOP ---/\/\/--------->|           |------------>|              |-------->|          |------->|                  |------>|       |
                      | lo_buffer |             | output_stage |         | hd3_trap |        | range_attenuator |       | balun |--> ANT, 50 Ohm
LON ---/\/\/--------->|           |------------>|              |-------->|          |------->|                  |------>|  CT   |
          50 Ohm      +-----------+ GATEN<14:0> +--------------+ DRAINN  +----------+ LINKN  +------------------+ OUTN  +---+---+
                            ^ EN, CODE<3:0>       ^ CODE<3:0>                 |                ^ EN, RANGE                 |
                            | REPLICAP, REPLICAN  | VCAS                      | pads                                      VDD
                      +--------------+            |                   +----------------+
EN ------------------>| cascode_bias |------------+                   | trap_inductors |
                      +--------------+                                | lumped, beside |
                                                                      | the core       |
                                                                      +----------------+
```

| Block | File | Contents |
|---|---|---|
| jeweltx | ip/jeweltx.sp | top level with the estimated wire loads between blocks and the attenuator's well junctions |
| well_junctions | ip/well_junctions.sp | the attenuator's n-well junctions to the substrate, which the extraction leaves out, for the top level and the attenuator benches |
| lo_buffer | ip/lo_buffer.sp | two tapered inverter chains with a NAND on EN, cross-coupled inverters between the chains, one driver per unit gate behind a header for each group, and a driver for each replica gate |
| output_stage | ip/output_stage.sp | 15 cascoded unit cells a half in groups of 1, 2, 4 and 8, with the code switches that park a group's cascode gates at VDD |
| hd3_trap | ip/hd3_trap.sp | the MIMs of the trap's two legs on a shared node, the MIMs of the two blockers, and the 20 kOhm bleed that holds the shared node at VSS |
| trap_inductors | ip/trap_inductors.sp | the trap's and blockers' inductors as lumped elements with Q 10 at f0 and 3f0 and their capacitance to the substrate |
| range_attenuator | ip/range_attenuator.sp | switched rppd pi for the low range, its midpoint divider, and the tuning capacitor |
| cascode_bias | ip/cascode_bias.sp | rppd into two replica unit cells, one on each LO phase, for VCAS, with EN power-down |

## Output network

The IP needs these parts around its core. The trap's inductors connect to the labelled pads of hd3_trap, and the balun to OUTP and OUTN. tools/inductor_estimate.py draws the kit's inductor2 PCell for each trap inductor and estimates its inductance and its capacitance to the substrate, which ip/trap_inductors.sp carries.

| Part | Between | Inductance | Q | Capacitance to the substrate | Kit PCell of the estimate, footprint |
|---|---|---|---|---|---|
| Trap leg, two | DRAINP and TRAPP, DRAINN and TRAPN | 0.8 nH | 10 at 2.44 and 7.32 GHz | 83.2 fF, half at each end | inductor2, 2 turns of 8 um, 93.9 um inside, 190 by 190 um |
| Blocker, two | DRAINP and LINKP, DRAINN and LINKN | 0.22 nH | 10 at 2.44 and 7.32 GHz | 38.7 fF, half at each end | inductor2, 1 turn of 10 um, 93.4 um inside, 173 by 173 um |
| Balun primary halves | OUTP and the centre tap, the centre tap and OUTN | 0.60 nH each | 10 at 2.44 GHz | not modelled | bench model benches/balun.sp |
| Balun secondary | ANT and VSS | 0.82 nH | 10 at 2.44 GHz | not modelled | coupled with k 0.8 to each primary half |

The centre tap sits at VDD. The drains see about 150 Ohm differential at 2.44 GHz through the trap and blockers, and the balun's tank has a loaded Q of about 4.0 at tt. An inductor with less Q or more capacitance to the substrate than this moves the notches and costs carrier, so check a replacement against the `trap` bench of signoff/hd3_trap.toml and the whole circuit.

## Results

These figures come from the `make test` of one `.ci/run` on a fresh clone, whose `signoff run signoff/jeweltx.toml` runs `tx`, `code_step`, `mc` (twelve samples at slow_cold, each with LON 5 ps late and 5 ps early), `model` and `agree` at the five corners. The transistor figures simulate the merged extraction of the drawn output stage and range attenuator, with one device of each transistor whose ng is its finger count as the section on layout describes, and Magic's extraction of the drawn HD3 trap, with the trap's lumped inductors, the schematic of lo_buffer and cascode_bias, and the bench balun of benches/balun.sp. The rows marked model come from the Verilog-A model with the parameters that the `model` bench took from block runs at the same corner.

| Figure | Specification | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|
| Output power, high range, code 15 (dBm) | at least -3 | 1.08 | -2.29 | -2.49 | 3.44 | 3.15 |
| Low range below high range, code 15 (dB) | 18 to 22 | 20.55 | 20.30 | 20.12 | 20.32 | 20.44 |
| Last step, code 14 to 15 (dB) | | 0.566 | 0.572 | 0.574 | 0.564 | 0.575 |
| HD2, high range, code 15 (dBm) | at most -45 | -62.2 | -60.7 | -61.4 | -68.3 | -63.8 |
| HD2, worst of 12 mismatch samples (dBm) | at most -43 | | -48.8 with LON 5 ps late, -45.9 with LON 5 ps early | | | |
| HD3, high range, code 15 (dBm) | stretch, at most -41.2 | -48.2 | -49.0 | -48.7 | -51.7 | -52.8 |
| Supply power, high range, code 15 (mW) | at most 16 at tt | 15.65 | 10.01 | 10.27 | 22.63 | 22.49 |
| Drain efficiency (%) | stretch, at least 15 | 12.9 | 10.3 | 9.4 | 14.5 | 13.7 |
| Carrier with EN high over EN low (dB) | at least 40 | 180 | 173 | 168 | 191 | 184 |
| Output power, low range, code 15 (dBm) | | -19.47 | -22.60 | -22.60 | -16.88 | -17.29 |
| Supply current with EN low (uA) | 20 at tt, own row | 4.71 | 4.30 | 4.49 | 4.87 | 7.94 |
| Peak device voltage of an on unit (V) | 1.65, own row | 1.256 | 1.149 | 1.131 | 1.488 | 1.393 |
| Peak device voltage of a parked unit, code 14 (V) | 1.65, own row | 1.138 | 1.081 | 1.118 | 1.042 | 1.128 |
| Peak device voltage of an attenuator switch (V) | 1.65, own row | 1.211 | 1.090 | 1.090 | 1.329 | 1.330 |
| Off shunt switch margin under \|Vth\| (V) | 0.1, own row | 0.294 | 0.437 | 0.340 | 0.258 | 0.150 |
| VCAS time constant after code 7 to 8 (ns) | 1, own row | 0.70 | 0.46 | 0.53 | 0.39 | 0.49 |
| Drain DC level, high and low range (V) | | 1.19, 1.07 | 1.07, 0.99 | 1.07, 0.99 | 1.31, 1.16 | 1.30, 1.16 |
| Drains' impedance, differential at f0 and common mode at 2f0 (Ohm) | | 151, 21 | 147, 24 | 144, 24 | 144, 19 | 145, 19 |
| Power steps, code 4 to 15, high range (dB, model) | 0.3 to 2.5 | 0.573 to 1.911 | 0.581 to 1.919 | 0.582 to 1.921 | 0.571 to 1.909 | 0.574 to 1.912 |
| Power steps, code 4 to 15, low range (dB, model) | 0.3 to 2.5 | 0.592 to 1.931 | 0.594 to 1.933 | 0.594 to 1.933 | 0.590 to 1.929 | 0.591 to 1.931 |
| Model minus transistors, high range, code 15 (dB, model and extracted) | -0.5 to 0.5 | +0.047 | +0.060 | +0.057 | +0.075 | +0.057 |
| Model minus transistors, low range, code 15 (dB, model and extracted) | -0.5 to 0.5 | +0.172 | +0.220 | +0.176 | +0.175 | +0.154 |
| Load-line loss at code 15, high and low range (dB, model) | | 0.40, 0.11 | 0.28, 0.08 | 0.26, 0.07 | 0.43, 0.14 | 0.40, 0.12 |
| HD2, model and transistors, high range, code 15 (dBm) | | -60.1, -62.2 | -59.5, -60.7 | -60.2, -61.4 | -68.1, -68.3 | -71.0, -63.8 |
| HD3, model and transistors, high range, code 15 (dBm) | | -49.8, -48.2 | -50.1, -49.0 | -49.7, -48.7 | -51.3, -51.7 | -52.0, -52.8 |

The drains' impedances come from the load deck of the `model` bench, an AC run of the stage at code 15 with its unit gates low, the trap, the attenuator and the balun.

### Harmonics at the band edges

`make records-band` runs the whole circuit at code 15 at 2402, 2440 and 2480 MHz (extracted, doc/records/band_edges.csv). HD3 meets -45 dBm at each point, and the carrier meets -3 dBm.

| Corner | Frequency (MHz) | Output power (dBm) | HD2 (dBm) | HD3 (dBm) | Range step (dB) | On cascode's peak (V) |
|---|---|---|---|---|---|---|
| fast_cold | 2402 | 3.01 | -67.6 | -50.9 | 19.86 | 1.482 |
| fast_cold | 2440 | 3.44 | -68.3 | -51.7 | 20.32 | 1.488 |
| fast_cold | 2480 | 3.82 | -69.1 | -49.7 | 20.74 | 1.502 |
| tt | 2402 | 0.85 | -62.6 | -50.9 | 20.27 | 1.240 |
| tt | 2440 | 1.08 | -62.2 | -48.2 | 20.55 | 1.252 |
| tt | 2480 | 1.21 | -62.1 | -45.9 | 20.74 | 1.259 |
| slow_hot | 2402 | -2.47 | -62.5 | -50.7 | 20.06 | 1.011 |
| slow_hot | 2440 | -2.49 | -61.4 | -48.7 | 20.12 | 1.010 |
| slow_hot | 2480 | -2.63 | -61.7 | -46.9 | 20.06 | 1.005 |

At 2480 MHz the `band` bench also ran at slow_cold and fast_hot (`signoff sim signoff/records/records.toml band --corner slow_cold,fast_hot --at lo_frequency=2480000000.0`, extracted): -2.40 and 3.51 dBm of carrier, -47.2 and -49.9 dBm of HD3, and 20.28 and 20.84 dB of range step.

With EN low the carrier at the antenna is at the simulator's numerical floor, so the keyed figure says only that no path was found. The full table of a run is in build/signoff/jeweltx/spec/table.md after `make test`. The items not met yet stand in signoff/pending with their reasons and best figures: the stretch row on drain efficiency, the n-well junctions that the extraction leaves out (a row that starts with 'tool:', with the kit's diodes standing in at the top level), and five design budgets (the slow corners' output power at the band edges, supply power at tt, the buffer's power at tt, and its per-edge skew with and without mismatch). doc/design_notes.md gives the analysis and the attempts behind each of them, and doc/design_review.rst the findings of the reviews with the run that covers each. doc/datasheet.md is the user's datasheet, with every figure, its run and its source, and the curves.

### Switching RANGE and EN

After EN rises the carrier is within 0.2 dB of its final level in 2.5 ns at fast_cold and 4.8 ns at slow_hot. After a change of RANGE it takes 30.7 to 55.6 ns, and HD2 stays under -45 dBm through every change (`make switching`, extracted). Allow 5 ns after EN rises and 60 ns after a change of RANGE, and change RANGE with EN low, because the carrier passes through every level between the ranges meanwhile. doc/datasheet.md gives the table with the device peaks during each change.

## Layout

`make layout` draws the output stage and the range attenuator from the kit's SG13G2 PCells into build/layout/, and `make extract` extracts them and merges each transistor's fingers for the whole-circuit benches. tools/merge_fingers.py makes one device of each transistor, with its widths summed and ng set to its finger count, which is the form in which the kit's model describes a drawn multi-finger PCell. A netlist with one device per finger, as the extraction comes or merged with a multiplier m, reads a lower carrier at the slow corners. Each block has its own sign-off configuration with DRC, LVS, its own row and a planted fault. A unit that the netlist lacks is drawn as a dummy, so a slip in ip/output_stage.sp reaches the drawn and extracted stage. `make layout` also draws the HD3 trap's four MIMs and its bleed resistor from the sizes in ip/hd3_trap.sp, mirrored about the axis of the halves, with a pad on TopMetal1 and TopMetal2 for each inductor and a substrate ring. The bleed resistor lies on the axis itself, from trap_mid to the ring. The trap's inductors stay lumped in ip/trap_inductors.sp.

| Block | Size (um) | Area (um²) | Own row, extracted, five corners | Planted fault |
|---|---|---|---|---|
| output_stage | 200.35 by 22.00 | 4408 | imbalance of the halves' drain currents 0.04 to 0.14%, against ±1% | one unit left out of the N half, caught by LVS; half of group 3 deleted from the netlist, caught by the model's steps_high in signoff/jeweltx.toml |
| range_attenuator | 229.30 by 48.80 | 11190 | ratio of the ranges 19.62 to 20.00 dB, against 19 to 21 dB, and drain balance in the low range -0.22 to -0.08%, against ±1%, on its merged extraction, driven through the HD3 trap | the P series arm at half its width, caught by the balance row |
| hd3_trap | 68.23 by 101.54 | 6928 | depth of the trap's and blockers' notches between 2.5 f0 and 3.5 f0, less their loss at f0, 26.92 to 27.27 dB, against at least 24 dB, with the lumped inductors (the rejection at 3f0 itself reads 13.8 to 26.9 dB) | both trap MIMs at 0.7 of their area, caught by the notch row at 17.43 to 17.76 dB |

The rows come from the `make test` of the CI run in the section on run time, on the extracted layouts at the five corners, and the fault figures of hd3_trap from a `signoff run signoff/hd3_trap.toml` whose fault check reruns its row on the patched copy. The pictures are drawn by layout/picture.py from build/layout.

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

The long records of the datasheet run outside CI into doc/records, as doc/records/README.md describes. `make records-model` runs the model and agree benches at the five corners and evaluates the model over code, supply, temperature and the mismatch samples. `make records-transistors` runs the transistor points and mismatch samples, `make records-band` the carrier and harmonics at the band edges, `make records-spectrum` the spectrum at tt, `make loadpull` and `make switching` the antenna mismatch and the pin changes, and `make plots` draws the datasheet's curves from the records. doc/datasheet.md is written from those records and from `make test`.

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
| benches/mc.sp | whole circuit, high range, code 15, one mismatch sample with LON 5 ps late and again 5 ps early |
| benches/point.sp | whole circuit, high range, code 15, the first run of mc.sp alone, for the supply and temperature records |
| benches/window.sp | DC bench of the bias and one unit cell, for the power window |
| benches/lo_buffer.sp | skew, duty cycle and power of the LO buffer loaded by the output stage |
| benches/range_attenuator.sp | ratio, loss, DC drop and switch margins of the attenuator |
| benches/attenuator_ratio.sp | ratio and low-range drain balance, the attenuator's own row |
| benches/stage_balance.sp | balance of the output stage's halves, its own row and the model's imbalance |
| benches/hd3_trap.sp | depth of the trap's notches and its rejection at 3f0, on the extracted MIMs with their lumped inductors, the trap's own row |
| benches/band.sp | whole circuit at code 15 in both ranges at one LO frequency, for the band edges in the records |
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

Two whole CI runs, `.ci/run` on a fresh clone of main with CI=true and an empty HOME, took 26.1 and 29.4 minutes of wall time on this 8-core machine, of which `make test` took 1532 and 1727 s. Both lie inside the 30 minute budget, the second with 0.6 minutes to spare. The first shared the machine with one other simulation for its first 8 minutes and the second ran alone, so the run time varies by minutes from run to run here. In the first run the signoff run of signoff/jeweltx.toml took 1132 s for its rows and 134 s for its planted fault, signoff/hd3_trap.toml took 0.7 minutes, and the output stage and the attenuator took 1.0 and 2.7 minutes with their faults. In the second they took 1262 s, 173 s, 0.7, 1.3 and 2.8 minutes.

The first run's folders, each timed from the first file that signoff wrote there to the last, add up to 157 core-minutes of simulation:

| Bench | Core-minutes |
|---|---|
| mc, twelve samples, each with LON late and early | 46.6 |
| tx, five corners | 43.3 |
| agree, five corners | 29.5 |
| model, five corners | 12.1 |
| code_step, five corners | 9.3 |
| model under fault_half_group | 7.7 |
| ratio and balance of the drawn blocks, with the attenuator's fault | 8.3 |
| notches of the HD3 trap, with its fault | 0.1 |

On 2 cores those 157 core-minutes alone take at least 79 minutes, against the 100 minute budget. The CPU time of the whole run was not measured this time, and a run on 2 cores was not made.

## References

The HD2 relation for imbalance between the halves follows the thesis Low-Power and Small-Area RF Transceiver Front-End with Direct Antenna Interface, section 3.2.3. The device voltage limit of 1.65 V is from the IHP SG13G2 process specification, section 2.1.
