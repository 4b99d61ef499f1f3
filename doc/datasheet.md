# Jeweltx datasheet

Jeweltx is the transmit output driver of a 2.44 GHz Bluetooth Low Energy radio on IHP SG13G2. It takes a complementary LO and drives the primary of a centre-tapped transformer balun, whose secondary feeds the 50 Ohm antenna port. The two halves of the driver are identical and switch in antiphase, so their even harmonics flow in common mode into the centre tap and cancel at the secondary. That balance keeps the second harmonic under the FCC 15.249 level without an external filter. Each half is a 4-bit binary-segmented stage of cascoded sg13_lv unit cells, driven from an inverter chain whose phases are held 180 degrees apart by weak cross-coupled inverters. A replica cascode bias sets the unit current, and an rppd pi attenuator switched by PMOS gives a second power range about 20 dB down. Two notches at 3f0 between the stage and the attenuator, a shunt trap across the drains and a blocker in series with each side, keep the third harmonic under the same level at the five corners. The driver runs from a 1.2 V rail down to 1.08 V, from -40 to 85 °C, with no trim and no logic.

Every figure in this datasheet names the run that made it and says whether it comes from the model, from the transistors with the drawn blocks extracted, or from schematics. "Extracted" means the merged extraction of the drawn output_stage and range_attenuator and Magic's extraction of the drawn hd3_trap, with the trap's lumped inductors and the schematics of lo_buffer and cascode_bias, which is what signoff/jeweltx.toml simulates. The merge makes one device of each transistor, with its widths summed and ng set to its finger count, which is the form in which the kit's model describes a drawn multi-finger PCell. A netlist with one device per finger, as the extraction comes or merged with a multiplier m, reads a lower carrier at the slow corners.

## Features

- 0 dBm class output at 2.44 GHz into 50 Ohm through a 150 Ohm differential balun: +1.08 dBm at tt, -2.49 dBm at the worst corner and -2.63 dBm at the worst band edge (extracted)
- Pseudo-differential stage whose balance cancels HD2: -60.7 dBm at worst over the five corners, and for the worst of twelve mismatch samples -48.8 dBm with LON 5 ps late and -45.9 dBm with LON 5 ps early (extracted)
- Two notches at 3f0, a shunt trap and series blockers, that hold HD3 at -48.2 dBm or less over the five corners and -45.9 dBm or less at the band edges, so that neither harmonic needs a filter at the five corners (extracted). HD3 exceeds the FCC 15.249 level at ss with a 1.32 V supply at -40 °C (-40.81 dBm), and the fifth harmonic exceeds it at the fast corners, as the section on known limits gives
- 4-bit power code in two ranges 20.1 to 20.6 dB apart, monotonic steps of 0.57 to 1.93 dB from code 4 to 15 (model)
- 15.6 mW from the supply at tt and code 15 (extracted), 4.7 uA with EN low
- Every sg13_lv device at 1.51 V or less at every corner and band edge with a 50 Ohm antenna (extracted)
- A Verilog-A figure model of power, HD2 and HD3 against code, range, supply and temperature, with its parameters taken from block runs at each corner, agreeing with the transistors within 0.08 dB in the high range and 0.22 dB in the low range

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

| Block | Contents | Drawn |
|---|---|---|
| lo_buffer | two tapered inverter chains with a NAND on EN, cross-coupled inverters between the chains, a driver for each unit gate behind a header for each binary group, and a driver for each replica gate | no |
| output_stage | 15 cascoded unit cells a half in groups of 1, 2, 4 and 8, and the pass gates that connect a group's cascode gates to VCAS or park them at VDD | yes |
| range_attenuator | differential rppd pi with PMOS switches on the outer ends of its shunt arms, PMOS bypasses on its series arms, a midpoint divider, and the primary's tuning MIM | yes |
| cascode_bias | rppd divider into two replica unit cells, one on each LO phase, with EN power-down and MIM decoupling on VCAS | no |
| hd3_trap | the MIMs of the trap's two legs on a shared node held at VSS through 20 kOhm, and the MIMs of the two blockers, with a pad for each inductor | yes |
| trap_inductors | the trap's and blockers' inductors, lumped, beside the core | no, see the output network |

The balun, the LO source and the antenna are outside the IP.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, typical 1.20 V |
| VSS | ground | |
| LOP, LON | input | complementary LO, 0 to VDD, 2.44 GHz |
| EN | input | high enables the driver; low parks the LO gates, pulls VCAS to VSS and stops the divider current |
| RANGE | input | high selects the high range; low switches in the attenuator |
| CODE0 to CODE3 | input | binary power code with weights 1, 2, 4 and 8; a high bit turns its group on |
| OUTP, OUTN | output | to the ends of the balun primary, whose centre tap is at VDD |

The subcircuit is `jeweltx VDD VSS EN RANGE CODE0 CODE1 CODE2 CODE3 LOP LON OUTP OUTN` in ip/jeweltx.sp. EN, RANGE and CODE are static CMOS levels, 0 or VDD, and hold still during a packet.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V, typical 1.20 V |
| Temperature | -40 to 85 °C |
| LO | complementary square wave, 0 to VDD, 2.44 GHz, 30 ps edges from 10 to 90%, from 50 Ohm per side, up to 5 ps of skew between LOP and LON |
| Load at OUTP and OUTN | centre-tapped balun with its centre tap at VDD, primary halves of 0.60 nH and a secondary of 0.82 nH, coupling 0.8 and Q of 10 in every winding (benches/balun.sp), which gives about 150 Ohm differential at the drains at 2.44 GHz through the HD3 trap, with a loaded Q of about 4.0 at tt |
| Trap inductors | as in the section on the output network |
| Antenna | 50 Ohm; every device holds 1.65 V up to the VSWR in the section on antenna mismatch |
| Process corners | tt, ss and ff with resistors and capacitors at wcs at ss and bcs at ff |

## Output network

The IP needs these parts around its core. The trap's inductors connect to the labelled pads of hd3_trap, and the balun to OUTP and OUTN. tools/inductor_estimate.py draws the kit's inductor2 PCell for each trap inductor and estimates its inductance and its capacitance to the substrate, which ip/trap_inductors.sp carries.

| Part | Between | Inductance | Q | Capacitance to the substrate | Kit PCell of the estimate, footprint |
|---|---|---|---|---|---|
| Trap leg, two | DRAINP and TRAPP, DRAINN and TRAPN | 0.8 nH | 10 at 2.44 and 7.32 GHz | 83.2 fF, half at each end | inductor2, 2 turns of 8 um, 93.9 um inside, 190 by 190 um |
| Blocker, two | DRAINP and LINKP, DRAINN and LINKN | 0.22 nH | 10 at 2.44 and 7.32 GHz | 38.7 fF, half at each end | inductor2, 1 turn of 10 um, 93.4 um inside, 173 by 173 um |
| Balun primary halves | OUTP and the centre tap, the centre tap and OUTN | 0.60 nH each | 10 at 2.44 GHz | not modelled | bench model benches/balun.sp |
| Balun secondary | ANT and VSS | 0.82 nH | 10 at 2.44 GHz | not modelled | coupled with k 0.8 to each primary half |

The centre tap sits at VDD. The drains see about 150 Ohm differential at 2.44 GHz through the trap and blockers, and the balun's tank has a loaded Q of about 4.0 at tt. An inductor with less Q or more capacitance to the substrate than this moves the notches and costs carrier, so check a replacement against the `trap` bench of signoff/hd3_trap.toml and the whole circuit.

## Performance

The table gives every row of the specification and of the project's own configurations at the five corners. The figures come from one `.ci/run` on a fresh clone. Its `make test` runs `signoff run signoff/jeweltx.toml`, whose benches `tx`, `mc`, `code_step`, `model` and `agree` simulate the extracted core, and `signoff run` on signoff/output_stage.toml, signoff/range_attenuator.toml and signoff/hd3_trap.toml for the drawn blocks on their own (Magic's extraction of the output stage and of the trap, the merged extraction of the attenuator). The corners are tt (1.20 V, 27 °C), slow_cold (ss, 1.08 V, -40 °C), slow_hot (ss, 1.08 V, 85 °C), fast_cold (ff, 1.32 V, -40 °C) and fast_hot (ff, 1.32 V, 85 °C).

| Row | Limit | Source | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Output power, high range, code 15 (dBm) | at least -3 | extracted | 1.08 | -2.29 | -2.49 | 3.44 | 3.15 |
| Low range below high range, code 15 (dB) | 18 to 22 | extracted | 20.55 | 20.30 | 20.12 | 20.32 | 20.44 |
| HD2, high range, code 15 (dBm) | at most -45 | extracted | -62.2 | -60.7 | -61.4 | -68.3 | -63.8 |
| HD2, worst of 12 mismatch samples, LON 5 ps late (dBm) | at most -43 | extracted | | -48.8 | | | |
| HD2, worst of 12 mismatch samples, LON 5 ps early (dBm) | at most -43 | extracted | | -45.9 | | | |
| Power steps, codes 4 to 15, high range (dB) | 0.3 to 2.5 | model | 0.573 to 1.911 | 0.581 to 1.919 | 0.582 to 1.921 | 0.571 to 1.909 | 0.574 to 1.912 |
| Power steps, codes 4 to 15, low range (dB) | 0.3 to 2.5 | model | 0.592 to 1.931 | 0.594 to 1.933 | 0.594 to 1.933 | 0.590 to 1.929 | 0.591 to 1.931 |
| Supply power, high range, code 15 (mW) | at most 16 at tt | extracted | 15.65 | 10.01 | 10.27 | 22.63 | 22.49 |
| Model minus transistors, high range, code 15 (dB) | -0.5 to 0.5 | model and extracted | +0.047 | +0.060 | +0.057 | +0.075 | +0.057 |
| Model minus transistors, low range, code 15 (dB) | -0.5 to 0.5 | model and extracted | +0.172 | +0.220 | +0.176 | +0.175 | +0.154 |
| HD3, high range, code 15 (dBm) | stretch, at most -41.2 | extracted | -48.2 | -49.0 | -48.7 | -51.7 | -52.8 |
| Drain efficiency (%) | stretch, at least 15 | extracted | 12.9 | 10.3 | 9.4 | 14.5 | 13.7 |
| Carrier with EN high over EN low (dB) | at least 40 | extracted | 180 | 173 | 168 | 191 | 184 |
| Peak device voltage of an on unit (V) | at most 1.65 | extracted | 1.256 | 1.149 | 1.131 | 1.488 | 1.393 |
| Peak device voltage of a parked unit, code 14 (V) | at most 1.65 | extracted | 1.138 | 1.081 | 1.118 | 1.042 | 1.128 |
| Peak device voltage of an attenuator switch (V) | at most 1.65 | extracted | 1.211 | 1.090 | 1.090 | 1.329 | 1.330 |
| Off shunt switch margin under \|Vth\| (V) | at least 0.1 | extracted | 0.294 | 0.437 | 0.340 | 0.258 | 0.150 |
| Last step, code 14 to 15 (dB) | at least 0.4 | extracted | 0.566 | 0.572 | 0.574 | 0.564 | 0.575 |
| Supply current with EN low (uA) | at most 20 at tt | extracted | 4.71 | 4.30 | 4.49 | 4.87 | 7.94 |
| VCAS time constant after code 7 to 8 (ns) | at most 1 | extracted | 0.70 | 0.47 | 0.53 | 0.39 | 0.49 |
| Group 3 cascode gate time constant after code 7 to 8 (ns) | at most 1 | extracted | 0.47 | 0.60 | 0.60 | 0.37 | 0.38 |
| Output stage, imbalance of the halves (%) | -1 to 1 | extracted block | 0.07 | 0.14 | 0.09 | 0.05 | 0.04 |
| Range attenuator, ratio of the ranges (dB) | 19 to 21 | extracted block | 20.00 | 19.87 | 19.81 | 19.62 | 19.78 |
| Range attenuator, drain balance in the low range (%) | -1 to 1 | extracted block | -0.12 | -0.22 | -0.17 | -0.08 | -0.09 |
| HD3 trap, depth of the notches (dB) | at least 24 | extracted block | 27.13 | 27.27 | 27.27 | 26.92 | 26.92 |

The rows meet the specification, and the stretch row on HD3 is met at every corner. Five design budgets behind them are missed, as the section on known limits describes. The output power in the low range at code 15 is -19.47, -22.60, -22.60, -16.88 and -17.29 dBm at the five corners (extracted). The HD3 trap's block row bounds the depth of its notches, because its rejection at 3f0 alone moves with the MIM's corner (13.9 dB at the slow corners, 21.6 dB at tt and 26.9 dB at the fast ones, against the same load driven straight).

## Harmonics at the band edges

The BLE band runs from 2402 to 2480 MHz. The MIM's corner moves the notches by about 5% either way, and they are centred on the fast corners' MIM, so the third harmonic is largest at the upper band edge at tt and the slow corners. These figures come from the whole circuit at code 15 (`make records-band`, extracted, doc/records/band_edges.csv):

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

At 2480 MHz slow_cold gives -2.40 dBm, -47.2 dBm of HD3 and 20.28 dB of range step, and fast_hot 3.51 dBm, -49.9 dBm and 20.84 dB (`signoff sim signoff/records/records.toml band --corner slow_cold,fast_hot --at lo_frequency=2480000000.0`, extracted). slow_cold and fast_hot at 2402 MHz were not run.

## Output power against code

![Antenna power against code](power_vs_code.png)

The model's curves come from `make records-model`, which runs the `model` and `agree` benches at the five corners and evaluates the compiled model at every code from the cards that they wrote. The markers are the whole circuit at codes 4, 8, 12, 14 and 15 (`make records-codes`, extracted). The model lies within 0.08 dB of the transistors at every marked code of the high range. In the low range it reads high by 0.03 to 0.06 dB at code 4 and by 0.15 to 0.22 dB at code 15, because the series arms' DC drop, which the model leaves out, grows with the code's current.

## Output power against supply and temperature

![Antenna power against supply](power_vs_supply.png)

![Antenna power against temperature](power_vs_temperature.png)

At tt and code 15 the antenna power rises by 3.25 dB from 1.08 to 1.32 V and falls by 0.25 dB from -40 to 85 °C (transistors, `make records-supply` and `make records-temperature`, extracted). The model follows the supply within 0.27 dB, reading high at 1.08 V. Over temperature it holds the fundamental-to-DC ratio and the output conductance of the corner, so at 85 °C it reads 0.19 dB higher than the transistors.

## Spectrum

![Antenna spectrum at tt](spectrum_tt.png)

| Harmonic | Frequency (GHz) | Level at the antenna (dBm) |
|---|---|---|
| 1 | 2.44 | 1.08 |
| 2 | 4.88 | -62.24 |
| 3 | 7.32 | -48.22 |
| 4 | 9.76 | -64.65 |
| 5 | 12.20 | -41.31 |

These come from the whole circuit at tt, high range, code 15 (`make records-spectrum`, extracted). The even harmonics cancel in the balun, the notches take the third, and the fifth passes through the tank's loaded Q of about 4 with nothing more. Before the trap the fifth read -42.57 dBm at tt. It now lies 0.11 dB under the -41.2 dBm level that the specification sets for the second and third, and the specification sets no row for it. At fast_cold and fast_hot it reads -34.5 and -35.7 dBm, over that level (benches/spectrum.py on the `tx` runs of `make records-codes`, extracted).

## Supply current

| Condition | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| EN high, high range, code 15 (mA) | 13.04 | 9.27 | 9.51 | 17.14 | 17.04 |
| EN low, LO running, worst of codes 0, 14 and 15 (uA) | 4.71 | 4.30 | 4.49 | 4.87 | 7.94 |

The current with EN high is the supply power of `tx` over the corner's supply (extracted). The LO buffer takes 4.69 mW of it at tt (`buffer` bench, buffer schematic loaded by the extracted stage). With EN low, the LO buffer parks every unit gate low, VCAS is pulled to VSS and the divider currents stop.

## Turn-on and range switching

The driver starts from EN low with the LO running. These times come from one run that holds code 15, raises EN, lowers and raises RANGE and lowers EN (`make switching`, extracted), and count from each pin's mid-swing.

| Change | Corner | Carrier within 0.2 dB of its final level (ns) | HD2 over -45 dBm (ns) | Largest device voltage during the change (V) |
|---|---|---|---|---|
| EN rises | fast_cold | 2.5 | 0 | 1.489 |
| EN rises | slow_hot | 4.8 | 0 | 1.160 |
| RANGE falls | fast_cold | 30.7 | 0 | 1.487 |
| RANGE falls | slow_hot | 55.6 | 0 | 1.131 |
| RANGE rises | fast_cold | 36.7 | 0 | 1.488 |
| RANGE rises | slow_hot | 39.8 | 0 | 1.131 |
| EN falls, carrier 40 dB down | fast_cold | 2.4 | 0 | 1.476 |
| EN falls, carrier 40 dB down | slow_hot | 2.7 | 0 | 1.119 |

Allow 5 ns after EN rises and 60 ns after a change of RANGE. HD2, read over eight LO periods, stays under -45 dBm through every change, and no device exceeds 1.5 V. While RANGE changes, the carrier passes through every level between the two ranges for up to 56 ns, so change RANGE with EN low, between packets. The record does not cover a change of RANGE with EN low followed by EN rising.

## Antenna mismatch

A load other than 50 Ohm changes the drain swing. These figures come from the whole circuit at code 15 in the high range at 2.44 GHz with the antenna at VSWR 2:1 at four phases, each realised with a resistor and an inductor in series or a capacitor across (`make loadpull`, extracted).

| Antenna | Corner | Power into the antenna (dBm) | HD2 (dBm) | HD3 (dBm) | Largest device voltage (V) |
|---|---|---|---|---|---|
| 50 Ohm | fast_cold | 3.44 | -68.3 | -51.7 | 1.488 |
| 100 Ohm | fast_cold | 3.15 | -69.7 | -57.8 | 1.679 |
| 40+j30 Ohm | fast_cold | 1.42 | -70.1 | -58.5 | 1.502 |
| 25 Ohm | fast_cold | 2.41 | -66.2 | -48.4 | 1.378 |
| 40-j30 Ohm | fast_cold | 4.70 | -67.5 | -48.7 | 1.594 |
| 50 Ohm | tt | 1.08 | -62.2 | -48.2 | 1.256 |
| 100 Ohm | tt | 1.29 | -62.4 | -49.3 | 1.403 |
| 40+j30 Ohm | tt | -0.26 | -66.8 | -55.8 | 1.257 |
| 25 Ohm | tt | -0.20 | -60.1 | -46.5 | 1.256 |
| 40-j30 Ohm | tt | 1.41 | -62.2 | -47.5 | 1.280 |

The largest voltage is the on cascode's drain to source, except at 25 Ohm and at tt with a matched antenna, where it is the LO transistor's. A bisection along the worst phase, the resistive side above 50 Ohm, gives the largest VSWR at which every device holds the 1.65 V of the IHP SG13G2 process specification, section 2.1:

| Corner | Largest VSWR | Peak there (V) | Other three phases there (V) |
|---|---|---|---|
| fast_cold | 1.78:1 | 1.649 | 1.571 at most |
| tt | at least 3.97:1, the top of the search | 1.536 | 1.351 at most |

Before the HD3 trap fast_cold held 1.5:1, and 2:1 on the 100 Ohm side reached 1.763 V with a drain crest of 2.11 V. With the trap and the balun chosen again, that antenna lifts the drain crest only to 1.99 V. The cause was not analysed. HD3 stays at -46.5 dBm or less over the four phases. fast_hot, which peaks at 1.393 V at 50 Ohm, the slow corners and the band edges were not run.

## HD2 under mismatch

![HD2 over mismatch samples](hd2_mismatch.png)

The `mc` bench runs each of twelve fixed mismatch samples at slow_cold twice, once with LON 5 ps late and once with LON 5 ps early, because the operating conditions allow 5 ps of skew in either sign. With LON late the samples give HD2 from -63.62 to -48.76 dBm, and with LON early from -67.13 to -45.93 dBm, the worst in seed 2 both times and all inside the -43 dBm limit (`make test` and `make records-mc`, extracted). The carriers lie from -2.39 to -2.16 dBm.

Under mismatch, HD2 follows the difference of on-time between the two halves more than the skew of their edges. The LO buffer's cross-coupled inverters hold each edge of one half to the opposite edge of the other, but a mismatch that lengthens one half's pulse shortens the other's, and the pairs pass that difference on. The pins' skew adds to it in one sign and takes from it in the other. The buffer's NAND and second stage are sized so that the spread of that difference over 100 buffer samples is 1.08% of the period (`make records-buffer`, schematic buffer with the extracted stage).

The model maps 100 samples of the buffer (`make records-buffer`, each with its delay and its difference of duty between the halves, LON late) and 100 samples of the stage's imbalance (`make records-stage`) through its HD2 at the slow_cold card. By that mapping 98 of the 100 samples lie at or below -43 dBm, the median at -53.3 dBm and the worst at -41.4 dBm. On the twelve seeds that the whole circuit also ran, the mapping reads 2.8 dB above the whole circuit with LON late at the median, from 5.0 dB under to 9.3 dB over it seed by seed, and the buffer's and stage's samples of a seed are not the whole circuit's draw of that seed. The mapping is therefore a pessimistic estimate. It says that the -43 dBm limit, met by 2.93 dB on the twelve fixed samples in the worse sign, does not hold for every sample of a larger population.

## Model

model/jeweltx.va is a figure model for .op or .dc, with the IP's pins as terminals and three outputs, POUT, HD2 and HD3, whose voltages are the antenna power and its second and third harmonics in dBm. It reads the supply from VDD and the temperature from the simulator. `make model` compiles it with OpenVAF into build/model/jeweltx.osdi.

    .model card jeweltx current0=0.598812m ... rejection3_low=28.98115
    Nmodel vdd 0 en range code0 code1 code2 code3 pout hd2 hd3 card

The antenna power is P = |a · Σ I_k · Za / (1 + g · Zd)|² / (2 · 50 Ohm), summed over the groups that the code turns on, with each group current scaled by (VDD - VCAS) / Rtop from the corner's operating point. Here a is the ratio of the fundamental drain current to the DC current, Za and Zd are the antenna and drain impedance of the range, and g is the output conductance at code 15 scaled by the code's share of the current. The HD2 output adds one half's second harmonic, the load's rejection at 2f0 and the imbalance relation of the thesis Low-Power and Small-Area RF Transceiver Front-End with Direct Antenna Interface, section 3.2.3, with the N half's delay and imbalance. To that relation it adds the halves' difference of on-time, which gives (π/2)·ΔD of the carrier at 2f0 for a difference ΔD of duty, as doc/design_notes.md derives. The HD3 output adds one half's third harmonic and the load's rejection at 3f0. Every logarithm takes an argument floored at 1e-21 W, so that a disabled driver reads -180 dBm.

The `model` bench of signoff/jeweltx.toml writes the card at each corner from block runs on the same netlists as the whole circuit, as benches/model.py describes. These are its parameters (`make records-model`, block runs with the drawn blocks extracted):

| Parameter | Unit | Block run | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Group 0 current, one unit a half | mA | model_bias.sp, code 1 | 0.5988 | 0.4062 | 0.4162 | 0.8229 | 0.8042 |
| Group 1 current | mA | model_bias.sp, code 2 | 1.1976 | 0.8123 | 0.8324 | 1.6458 | 1.6082 |
| Group 2 current | mA | model_bias.sp, code 4 | 2.3952 | 1.6246 | 1.6648 | 3.2917 | 3.2162 |
| Group 3 current | mA | model_bias.sp, code 8 | 4.7905 | 3.2492 | 3.3296 | 6.5833 | 6.4320 |
| VCAS | V | model_bias.sp, code 15 | 0.6053 | 0.6283 | 0.6044 | 0.6078 | 0.6035 |
| VCAS against supply | V/V | model_bias.sp, supply ±60 mV | 0.1807 | 0.1594 | 0.2058 | 0.1641 | 0.2067 |
| VCAS against temperature | mV/K | model_bias.sp, ±25 K | -0.1155 | -0.2521 | -0.1523 | -0.1186 | 0.0173 |
| Top resistor temperature coefficient | ppm/K | model_bias.sp, ±25 K | 241 | 161 | 255 | 167 | 276 |
| Fundamental over DC, a |  | model_drive.sp, drains at VDD | 0.6241 | 0.6348 | 0.6157 | 0.6267 | 0.6148 |
| One half's HD2 | dBc | model_drive.sp, drains at VDD | -18.76 | -11.51 | -12.83 | -24.15 | -26.15 |
| Its phase against twice the fundamental's | ° | model_drive.sp, drains at VDD | 9.9 | 11.4 | 14.1 | 7.3 | 11.3 |
| One half's HD3 | dBc | model_drive.sp, drains at VDD | -11.83 | -16.36 | -15.82 | -10.79 | -11.08 |
| Delay of the N half, mean of its edges | ps | model_drive.sp, unit gates 0 | 0.643 | 0.662 | 0.695 | 0.670 | 0.697 |
| On-time of the P half less the N half's | ps | model_drive.sp, unit gates 0 | 1.013 | 1.505 | 1.381 | 0.224 | -0.199 |
| Amplitude of the N half over the P half, less 1 | % | stage_balance.sp | -0.047 | -0.103 | -0.067 | -0.028 | -0.023 |
| Antenna impedance Za, high range | Ohm | model_load.sp, AC at f0 | -67.1 - j4.6 | -64.3 + j11.7 | -62.6 + j13.9 | -60.1 - j23.0 | -61.1 - j21.0 |
| Drain impedance Zd, high range | Ohm | model_load.sp, AC at f0 | 75.3 + j4.9 | 72.0 - j14.0 | 70.2 - j16.9 | 67.1 + j26.3 | 68.4 + j23.8 |
| Antenna impedance Za, low range | Ohm | model_load.sp, AC at f0 | -5.3 + j3.3 | -5.0 + j3.8 | -5.0 + j3.8 | -5.5 + j2.7 | -5.4 + j2.6 |
| Drain impedance Zd, low range | Ohm | model_load.sp, AC at f0 | 20.0 - j12.6 | 19.0 - j14.5 | 18.9 - j14.4 | 20.7 - j10.5 | 20.6 - j10.3 |
| Rejection at 2f0, high range | dB | model_load.sp, AC at 2f0 | 13.68 | 13.84 | 13.77 | 12.65 | 12.75 |
| Rejection at 2f0, low range | dB | model_load.sp, AC at 2f0 | 5.38 | 6.69 | 6.62 | 4.19 | 4.11 |
| Rejection at 3f0, high range | dB | model_load.sp, AC at 3f0 | 39.07 | 31.52 | 31.49 | 43.99 | 44.16 |
| Rejection at 3f0, low range | dB | model_load.sp, AC at 3f0 | 28.98 | 22.40 | 22.27 | 34.21 | 34.11 |
| Output conductance g of a half, code 15 | mS | model_drive.sp, drains forced | 0.6318 | 0.4617 | 0.4387 | 0.7553 | 0.6786 |
| Load-line loss, high range, code 15 | dB | model over its card | 0.404 | 0.284 | 0.264 | 0.431 | 0.395 |
| Load-line loss, low range, code 15 | dB | model over its card | 0.109 | 0.076 | 0.072 | 0.135 | 0.121 |

Za is negative at f0 because of the balun's winding sense, and only its magnitude enters the power. The group currents are per half, and Zd is the drain's swing per ampere that each half sinks. The rejections are the load's transfer from drain current to antenna voltage at f0 over that at the harmonic, with the HD3 trap in place, so the rejection at 3f0 holds the tank's and the notches' together.

At code 15 in the high range the model reads HD2 of -60.1, -59.5, -60.2, -68.1 and -71.0 dBm at the five corners against -62.2, -60.7, -61.4, -68.3 and -63.8 dBm from the whole circuit, and HD3 of -49.8, -50.1, -49.7, -51.3 and -52.0 dBm against -48.2, -49.0, -48.7, -51.7 and -52.8 dBm (`make test`, the `model` and `agree` benches, extracted).

## Area

| Block | Size (um) | Area (um²) |
|---|---|---|
| output_stage | 200.35 by 22.00 | 4408 |
| range_attenuator | 229.30 by 48.80 | 11190 |
| hd3_trap | 68.23 by 101.54 | 6928 |

The sizes come from the drawn GDS (`make layout`). lo_buffer and cascode_bias are not drawn. The trap's four inductors lie beside the core: the kit's inductor2 PCells of the estimate keep out 190 by 190 um for each trap leg and 173 by 173 um for each blocker, 0.13 mm² in all, nearly six times the area of the three drawn blocks together.

![Output stage layout](output_stage_layout.png)

![Range attenuator layout](range_attenuator_layout.png)

![HD3 trap layout](hd3_trap_layout.png)

## Crossed corners

The block benches ran once at eight crossings of process, supply, temperature and passives (`make crossed`, schematics): the sf and fs MOS corners at -40 °C and 1.08 V and at 85 °C and 1.32 V, ff at 85 °C and 1.08 V, ss at -40 °C and 1.32 V, and ss and ff with the passives at the opposite extreme. No block stopped working and no row was missed. The buffer's per-edge skew without mismatch drifts to 3.76 ps at ss_cold_high, against 1.41 ps at most at the five corners, and the whole circuit there gives HD2 of -59.1 dBm, inside the -45 dBm limit (`tx` at three crossings, schematics). With the slow transistors against the fast passives (ss_passives_fast) the carrier reads -2.72 dBm, inside the -3 dBm limit. doc/design_notes.md holds the tables.

## Known limits

- The HD3 trap's capacitance at f0 raises the balun tank's loaded Q from 3.0 to 4.0 and costs the slow corners 0.6 to 0.9 dB of carrier. slow_hot gives -2.49 dBm at 2440 MHz and -2.63 dBm at 2480 MHz (extracted), inside the -3 dBm limit and, at the band edge, 0.13 dB short of the -2.5 dBm design budget.
- HD3 meets -45 dBm at the five corners and at every band edge that was run, with the least room at tt and 2480 MHz (-45.9 dBm). At ss with a 1.32 V supply at -40 °C, a crossing inside the operating conditions, HD3 reads -40.81 dBm, over the -41.2 dBm level of FCC 15.249. There the notches, centred on the fast corners' MIM, meet the slow MIM and the larger swing of the top supply. The fifth harmonic reads -40.54 dBm at that crossing (`signoff sim signoff/records/records.toml tx --corner slow_cold --at vdd=1.32`, extracted, passives at wcs). The notches move with the MIM's corner and with the inductors. The inductors are lumped estimates from the kit's inductor2 geometry, with Q 10 assumed at f0 and 3f0, and were not simulated electromagnetically. An inductor whose value, Q or capacitance to the substrate differs from the table in the section on the output network moves the notches, so check the inductors that you use against it. slow_cold and fast_hot at 2402 MHz were not run.
- The fifth harmonic is -41.31 dBm at tt (extracted), 0.11 dB under the -41.2 dBm level of the second and third, and the notches do not act on it. It exceeds that level at the fast corners, with -34.54 dBm at fast_cold and -35.69 dBm at fast_hot, and lies at -56.3 and -57.1 dBm at slow_cold and slow_hot (benches/spectrum.py on the `tx` runs of `make records-codes`, extracted). The radio needs a filter for it.
- Drain efficiency reaches 9.4 to 14.5% over the five corners, under the 15% stretch bound at every corner (extracted).
- With the antenna at VSWR 2:1 on the 100 Ohm side, the on cascode reaches 1.679 V at fast_cold, over the 1.65 V of the process specification. Every device holds 1.65 V up to a VSWR of 1.78:1 at fast_cold and up to at least 3.97:1 at tt, at 2440 MHz. At fast_cold and 2480 MHz the on cascode reads 1.502 V with a matched antenna, 14 mV more than at 2440 MHz, and the load-pull was not run there. At the fast corners, keep the antenna within 1.78:1.
- Five design budgets are missed while their limits are met. The slow corners' carrier at the band edge is the first, above. Supply power is 15.65 mW at tt against a 15 mW budget (limit 16 mW), of which the LO buffer takes 4.69 mW against its own 4.5 mW budget (extracted, and `buffer`, schematic buffer with the extracted stage). The buffer's per-edge skew without mismatch is 1.41 ps at slow_cold and 1.20 ps at tt against 1.0 ps, and under mismatch it reaches 7.85 ps for the worst of twelve samples against 5 ps, with 10 of 100 samples over 5 ps (`make records-buffer`). Its sizing trades these for a smaller difference of on-time between the halves, which sets HD2 under mismatch.
- The model reads 0.15 to 0.22 dB high in the low range, because the drains sit below VDD there while the model's block runs hold them at VDD. Its HD2 reads 1.2 to 2.1 dB over the transistors at tt and the slow corners and 0.2 dB over them at fast_cold, and 7.2 dB under them at fast_hot, whose cause was not analysed. Its HD3 reads within 1.6 dB.
- The n-well junctions of the attenuator's switches are not in the extraction. The kit's diodes, sized from the drawn wells, stand in for them at the top level (ip/well_junctions.sp).
- output_stage, range_attenuator and hd3_trap are drawn. The figures above carry estimated wire loads between the blocks and to the trap's inductors, and the schematics of lo_buffer and cascode_bias.
