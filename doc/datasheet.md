# Jeweltx datasheet

Jeweltx is the transmit output driver of a 2.44 GHz Bluetooth Low Energy radio on IHP SG13G2. It takes a complementary LO and drives the primary of a centre-tapped transformer balun, whose secondary feeds the 50 Ohm antenna port. The two halves of the driver are identical and switch in antiphase, so their even harmonics flow in common mode into the centre tap and cancel at the secondary. That balance keeps the second harmonic under the FCC 15.249 level without an external filter. Each half is a 4-bit binary-segmented stage of cascoded sg13_lv unit cells, driven from an inverter chain whose phases are held 180 degrees apart by weak cross-coupled inverters. A replica cascode bias sets the unit current, and an rppd pi attenuator switched by PMOS gives a second power range about 20 dB down. The driver runs from a 1.2 V rail down to 1.08 V, from -40 to 85 °C, with no trim and no logic.

Every figure in this datasheet names the run that made it and says whether it comes from the model, from the transistors with the drawn blocks extracted, or from schematics. "Extracted" means the merged extraction of the drawn output_stage and range_attenuator with the schematics of lo_buffer and cascode_bias, which is what signoff/jeweltx.toml simulates.

## Features

- 0 dBm class output at 2.44 GHz into 50 Ohm through a 150 Ohm differential balun: +1.64 dBm at tt, -1.85 dBm at the worst corner (extracted)
- Pseudo-differential stage whose balance cancels HD2: -58.3 dBm at worst over the five corners and -43.3 dBm for the worst of twelve mismatch samples, with no filter for the second harmonic (extracted)
- 4-bit power code in two ranges 19.5 to 20.7 dB apart, monotonic steps of 0.57 to 1.93 dB from code 4 to 15 (model)
- 15.1 mW from the supply at tt and code 15 (extracted), 4.1 uA with EN low
- Every sg13_lv device at 1.5 V or less at every corner with a 50 Ohm antenna (extracted)
- A Verilog-A figure model of power and HD2 against code, range, supply and temperature, with its parameters taken from block runs at each corner, agreeing with the transistors within 0.05 dB in the high range and 0.21 dB in the low range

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

| Block | Contents | Drawn |
|---|---|---|
| lo_buffer | two tapered inverter chains with a NAND on EN, cross-coupled inverters between the chains, a driver for each unit gate behind a header for each binary group, and a driver for each replica gate | no |
| output_stage | 15 cascoded unit cells a half in groups of 1, 2, 4 and 8, and the pass gates that connect a group's cascode gates to VCAS or park them at VDD | yes |
| range_attenuator | differential rppd pi with PMOS switches on the outer ends of its shunt arms, PMOS bypasses on its series arms, a midpoint divider, and the primary's tuning MIM | yes |
| cascode_bias | rppd divider into two replica unit cells, one on each LO phase, with EN power-down and MIM decoupling on VCAS | no |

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
| Load at OUTP and OUTN | centre-tapped balun with its centre tap at VDD, 150 Ohm differential at 2.44 GHz with the IP's tuning MIM, loaded Q about 3, coupling 0.8 and Q of 10 in every winding (benches/balun.sp) |
| Antenna | 50 Ohm; every device holds 1.65 V up to the VSWR in the section on antenna mismatch |
| Process corners | tt, ss and ff with resistors and capacitors at wcs at ss and bcs at ff |

## Performance

The table gives every row of the specification and of the project's own configuration at the five corners. The figures come from one `.ci/run` on a fresh clone. Its `make test` runs `signoff run signoff/jeweltx.toml`, whose benches `tx`, `mc`, `code_step`, `model` and `agree` simulate the extracted core, and `signoff run` on signoff/output_stage.toml and signoff/range_attenuator.toml for the drawn blocks on their own (Magic's extraction of the output stage, the merged extraction of the attenuator). The corners are tt (1.20 V, 27 °C), slow_cold (ss, 1.08 V, -40 °C), slow_hot (ss, 1.08 V, 85 °C), fast_cold (ff, 1.32 V, -40 °C) and fast_hot (ff, 1.32 V, 85 °C).

| Row | Limit | Source | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Output power, high range, code 15 (dBm) | at least -3 | extracted | 1.64 | -1.73 | -1.85 | 4.35 | 4.04 |
| Low range below high range, code 15 (dB) | 18 to 22 | extracted | 20.22 | 19.64 | 19.50 | 20.64 | 20.74 |
| HD2, high range, code 15 (dBm) | at most -45 | extracted | -58.3 | -59.1 | -59.2 | -75.5 | -63.9 |
| HD2, worst of 12 mismatch samples (dBm) | at most -43 | extracted | | -43.3 | | | |
| Power steps, codes 4 to 15, high range (dB) | 0.3 to 2.5 | model | 0.574 to 1.912 | 0.582 to 1.920 | 0.583 to 1.922 | 0.568 to 1.905 | 0.571 to 1.909 |
| Power steps, codes 4 to 15, low range (dB) | 0.3 to 2.5 | model | 0.590 to 1.929 | 0.593 to 1.932 | 0.593 to 1.932 | 0.589 to 1.927 | 0.590 to 1.929 |
| Supply power, high range, code 15 (mW) | at most 16 at tt | extracted | 15.11 | 9.62 | 9.87 | 21.77 | 21.72 |
| Model minus transistors, high range, code 15 (dB) | -0.5 to 0.5 | model and extracted | +0.018 | +0.039 | +0.041 | +0.027 | +0.027 |
| Model minus transistors, low range, code 15 (dB) | -0.5 to 0.5 | model and extracted | +0.162 | +0.206 | +0.164 | +0.163 | +0.144 |
| HD3, high range, code 15 (dBm) | stretch, at most -41.2 | extracted | -28.2 | -36.0 | -35.7 | -23.6 | -24.4 |
| Drain efficiency (%) | stretch, at least 15 | extracted | 15.1 | 12.0 | 11.2 | 18.5 | 17.4 |
| Carrier with EN high over EN low (dB) | at least 40 | extracted | 180 | 173 | 168 | 191 | 184 |
| Peak device voltage of an on unit (V) | at most 1.65 | extracted | 1.250 | 1.143 | 1.124 | 1.491 | 1.394 |
| Peak device voltage of a parked unit, code 14 (V) | at most 1.65 | extracted | 1.158 | 1.073 | 1.111 | 1.055 | 1.138 |
| Peak device voltage of an attenuator switch (V) | at most 1.65 | extracted | 1.205 | 1.085 | 1.086 | 1.324 | 1.323 |
| Off shunt switch margin under \|Vth\| (V) | at least 0.1 | extracted | 0.293 | 0.436 | 0.339 | 0.251 | 0.144 |
| Last step, code 14 to 15 (dB) | at least 0.4 | extracted | 0.570 | 0.575 | 0.577 | 0.571 | 0.588 |
| Supply current with EN low (uA) | at most 20 at tt | extracted | 4.14 | 3.98 | 4.05 | 4.23 | 6.02 |
| VCAS time constant after code 7 to 8 (ns) | at most 1 | extracted | 0.71 | 0.48 | 0.54 | 0.39 | 0.50 |
| Group 3 cascode gate time constant after code 7 to 8 (ns) | at most 1 | extracted | 0.47 | 0.60 | 0.60 | 0.37 | 0.38 |
| Output stage, imbalance of the halves (%) | -1 to 1 | extracted block | 0.07 | 0.15 | 0.09 | 0.05 | 0.04 |
| Range attenuator, ratio of the ranges (dB) | 19 to 21 | extracted block | 20.03 | 19.46 | 19.42 | 20.33 | 20.47 |
| Range attenuator, drain balance in the low range (%) | -1 to 1 | extracted block | -0.14 | -0.32 | -0.23 | -0.08 | -0.10 |

The supply, HD2 and mismatch rows meet the specification, and three design budgets behind them are missed, as the section on known limits describes. The output power in the low range at code 15 is -18.58, -21.37, -21.35, -16.30 and -16.70 dBm at the five corners (extracted).

## Output power against code

![Antenna power against code](power_vs_code.png)

The model's curves come from `make records-model`, which runs the `model` and `agree` benches at the five corners and evaluates the compiled model at every code from the cards that they wrote. The markers are the whole circuit at codes 4, 8, 12, 14 and 15 (`make records-codes`, extracted). The model lies within 0.06 dB of the transistors at every marked code of the high range. In the low range it reads high by 0.03 to 0.06 dB at code 4 and by 0.14 to 0.21 dB at code 15, because the series arms' DC drop, which the model leaves out, grows with the code's current.

## Output power against supply and temperature

![Antenna power against supply](power_vs_supply.png)

![Antenna power against temperature](power_vs_temperature.png)

At tt and code 15 the antenna power rises by 3.2 dB from 1.08 to 1.32 V and falls by 0.22 dB from -40 to 85 °C (transistors, `make records-supply` and `make records-temperature`, extracted). The model follows the supply within 0.18 dB. Over temperature it holds the fundamental-to-DC ratio and the output conductance of the corner, so at 85 °C it reads 0.15 dB higher than the transistors.

## Spectrum

![Antenna spectrum at tt](spectrum_tt.png)

| Harmonic | Frequency (GHz) | Level at the antenna (dBm) |
|---|---|---|
| 1 | 2.44 | 1.64 |
| 2 | 4.88 | -58.27 |
| 3 | 7.32 | -28.15 |
| 4 | 9.76 | -69.32 |
| 5 | 12.20 | -42.57 |

These come from the whole circuit at tt, high range, code 15 (`make records-codes`, extracted). The even harmonics cancel in the balun, and the odd ones pass through the tank's loaded Q of about 3.

## Supply current

| Condition | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| EN high, high range, code 15 (mA) | 12.59 | 8.91 | 9.14 | 16.49 | 16.45 |
| EN low, LO running, worst of codes 0, 14 and 15 (uA) | 4.14 | 3.98 | 4.05 | 4.23 | 6.02 |

The current with EN high is the supply power of `tx` over the corner's supply (extracted). The LO buffer takes 4.46 mW of it at tt (`buffer` bench, buffer schematic loaded by the extracted stage). With EN low, the LO buffer parks every unit gate low, VCAS is pulled to VSS and the divider currents stop.

## Turn-on and range switching

The driver starts from EN low with the LO running. These times come from one run that holds code 15, raises EN, lowers and raises RANGE and lowers EN (`make switching`, extracted), and count from each pin's mid-swing.

| Change | Corner | Carrier within 0.2 dB of its final level (ns) | HD2 over -45 dBm (ns) | Largest device voltage during the change (V) |
|---|---|---|---|---|
| EN rises | fast_cold | 2.7 | 0 | 1.491 |
| EN rises | slow_hot | 4.9 | 0 | 1.163 |
| RANGE falls | fast_cold | 31.7 | 0 | 1.492 |
| RANGE falls | slow_hot | 57.2 | 0 | 1.124 |
| RANGE rises | fast_cold | 38.8 | 0 | 1.491 |
| RANGE rises | slow_hot | 41.6 | 0 | 1.124 |
| EN falls, carrier 40 dB down | fast_cold | 1.9 | 0 | 1.491 |
| EN falls, carrier 40 dB down | slow_hot | 2.2 | 0 | 1.124 |

Allow 5 ns after EN rises and 60 ns after a change of RANGE. HD2, read over eight LO periods, stays under -45 dBm through every change, and no device exceeds 1.5 V. While RANGE changes, the carrier passes through every level between the two ranges for up to 57 ns, so change RANGE with EN low, between packets. The record does not cover a change of RANGE with EN low followed by EN rising.

## Antenna mismatch

A load other than 50 Ohm changes the drain swing. These figures come from the whole circuit at code 15 in the high range with the antenna at VSWR 2:1 at four phases, each realised at 2.44 GHz with a resistor and an inductor in series or a capacitor across (`make loadpull`, extracted).

| Antenna | Corner | Power into the antenna (dBm) | HD2 (dBm) | Largest device voltage (V) |
|---|---|---|---|---|
| 50 Ohm | fast_cold | 4.35 | -75.5 | 1.491 |
| 100 Ohm | fast_cold | 5.50 | -78.9 | 1.763 |
| 40+j30 Ohm | fast_cold | 3.15 | -80.3 | 1.553 |
| 25 Ohm | fast_cold | 2.35 | -73.1 | 1.371 |
| 40-j30 Ohm | fast_cold | 4.25 | -73.7 | 1.470 |
| 50 Ohm | tt | 1.64 | -58.3 | 1.250 |
| 100 Ohm | tt | 2.79 | -61.1 | 1.426 |
| 40+j30 Ohm | tt | 1.21 | -62.1 | 1.304 |
| 25 Ohm | tt | -0.32 | -55.8 | 1.249 |
| 40-j30 Ohm | tt | 0.77 | -58.6 | 1.266 |

The largest voltage is the on cascode's drain to source, except at 25 Ohm where it is the LO transistor's. A bisection along the worst phase, the resistive side above 50 Ohm, gives the largest VSWR at which every device holds the 1.65 V of the IHP SG13G2 process specification, section 2.1:

| Corner | Largest VSWR | Peak there (V) | Other three phases there (V) |
|---|---|---|---|
| fast_cold | 1.5:1 | 1.647 | 1.527 at most |
| tt | at least 3.97:1, the top of the search | 1.630 | 1.379 at most |

fast_hot, which peaks at 1.394 V at 50 Ohm, and the slow corners were not run.

## HD2 under mismatch

![HD2 over mismatch samples](hd2_mismatch.png)

The twelve whole-circuit samples of `mc` at slow_cold give HD2 from -57.2 to -43.31 dBm, all inside the -43 dBm limit (`make test`, extracted). The model maps 100 samples of the buffer's per-edge skew and 100 samples of the stage's imbalance (`make records-buffer` and `make records-stage`) through its HD2 relation. By that mapping all 100 samples lie at or below -43 dBm, the worst at -46.0 dBm. The mapping does not hold, because the model's median lies 2.9 dB and its worst 2.7 dB under the twelve whole-circuit samples. That mapping ran before the model took the halves' difference of on-time, and it took the worse per-edge skew as a delay of one whole half. Mismatch in the buffer leaves a difference of duty between the halves as well, which gives more HD2 for the same per-edge skew, and is the likely cause. The model now holds that term, and `make records-model` has not been run again with it. Take the yield from the whole-circuit samples, which meet the limit by 0.31 dB at the worst of twelve, and not from the model.

## Model

model/jeweltx.va is a figure model for .op or .dc, with the IP's pins as terminals and three outputs, POUT, HD2 and HD3, whose voltages are the antenna power and its second and third harmonics in dBm. It reads the supply from VDD and the temperature from the simulator. `make model` compiles it with OpenVAF into build/model/jeweltx.osdi.

    .model card jeweltx current0=0.58064m ... rejection_low=3.869
    Nmodel vdd 0 en range code0 code1 code2 code3 pout hd2 hd3 card

The antenna power is P = |a · Σ I_k · Za / (1 + g · Zd)|² / (2 · 50 Ohm), summed over the groups that the code turns on, with each group current scaled by (VDD - VCAS) / Rtop from the corner's operating point. Here a is the ratio of the fundamental drain current to the DC current, Za and Zd are the antenna and drain impedance of the range, and g is the output conductance at code 15 scaled by the code's share of the current. The HD2 output adds one half's second harmonic, the load's rejection at 2f0 and the imbalance relation of the thesis Low-Power and Small-Area RF Transceiver Front-End with Direct Antenna Interface, section 3.2.3, with the N half's delay and imbalance. To that relation it adds the halves' difference of on-time, which gives (π/2)·ΔD of the carrier at 2f0 for a difference ΔD of duty, as doc/design_notes.md derives. The HD3 output adds one half's third harmonic and the load's rejection at 3f0. Every logarithm takes an argument floored at 1e-21 W, so that a disabled driver reads -180 dBm.

The `model` bench of signoff/jeweltx.toml writes the card at each corner from block runs on the same netlists as the whole circuit, as benches/model.py describes. These are its parameters (`make records-model`, block runs with the drawn blocks extracted):

| Parameter | Unit | Block run | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| Group 0 current, one unit a half | mA | model_bias.sp, code 1 | 0.5806 | 0.3941 | 0.4047 | 0.7963 | 0.7799 |
| Group 1 current | mA | model_bias.sp, code 2 | 1.1613 | 0.7881 | 0.8093 | 1.5927 | 1.5595 |
| Group 2 current | mA | model_bias.sp, code 4 | 2.3225 | 1.5762 | 1.6186 | 3.1854 | 3.1187 |
| Group 3 current | mA | model_bias.sp, code 8 | 4.6451 | 3.1525 | 3.2372 | 6.3707 | 6.2370 |
| VCAS | V | model_bias.sp, code 15 | 0.5988 | 0.6232 | 0.5983 | 0.6008 | 0.5951 |
| VCAS against supply | V/V | model_bias.sp, supply ±60 mV | 0.1759 | 0.1552 | 0.2004 | 0.1597 | 0.2012 |
| VCAS against temperature | mV/K | model_bias.sp, ±25 K | -0.1255 | -0.2574 | -0.1623 | -0.1276 | 0.0041 |
| Top resistor temperature coefficient | ppm/K | model_bias.sp, ±25 K | 239 | 152 | 254 | 164 | 277 |
| Fundamental over DC, a |  | model_drive.sp, drains at VDD | 0.6232 | 0.6332 | 0.6143 | 0.6259 | 0.6138 |
| One half's HD2 | dBc | model_drive.sp, drains at VDD | -18.79 | -11.67 | -13.02 | -24.23 | -26.31 |
| Antenna impedance Za, high range | Ohm | model_load.sp, AC at f0 | -72.6 + j13.1 | -67.9 + j22.9 | -66.2 + j25.3 | -74.0 - j2.4 | -74.0 + j0.3 |
| Drain impedance Zd, high range | Ohm | model_load.sp, AC at f0 | 73.9 - j10.5 | 70.1 - j20.7 | 68.7 - j23.3 | 73.9 + j5.2 | 74.3 + j2.5 |
| Antenna impedance Za, low range | Ohm | model_load.sp, AC at f0 | -6.4 + j3.1 | -6.5 + j3.7 | -6.5 + j3.7 | -6.3 + j2.5 | -6.2 + j2.4 |
| Drain impedance Zd, low range | Ohm | model_load.sp, AC at f0 | 24.8 - j10.7 | 25.7 - j12.7 | 25.7 - j12.6 | 23.8 - j8.9 | 23.6 - j8.8 |
| Rejection at 2f0, high range | dB | model_load.sp, AC at 2f0 | 13.41 | 13.70 | 13.75 | 12.64 | 12.78 |
| Rejection at 2f0, low range | dB | model_load.sp, AC at 2f0 | 3.87 | 4.66 | 4.61 | 3.14 | 3.08 |
| Output conductance g of a half, code 15 | mS | model_drive.sp, drains forced | 0.6271 | 0.4428 | 0.4199 | 0.7783 | 0.6949 |
| Load-line loss, high range, code 15 | dB | model over its card | 0.394 | 0.266 | 0.247 | 0.486 | 0.437 |
| Load-line loss, low range, code 15 | dB | model over its card | 0.134 | 0.099 | 0.093 | 0.159 | 0.141 |

Za is negative at f0 because of the balun's winding sense, and only its magnitude enters the power. The group currents are per half, and Zd is the drain's swing per ampere that each half sinks.

## Area

| Block | Size (um) | Area (um²) |
|---|---|---|
| output_stage | 200.35 by 22.00 | 4408 |
| range_attenuator | 229.30 by 48.80 | 11190 |

The sizes come from the drawn GDS (`make layout`). lo_buffer and cascode_bias are not drawn.

![Output stage layout](output_stage_layout.png)

![Range attenuator layout](range_attenuator_layout.png)

## Crossed corners

The block benches ran once at eight crossings of process, supply, temperature and passives (`make crossed`, schematics): the sf and fs MOS corners at -40 °C and 1.08 V and at 85 °C and 1.32 V, ff at 85 °C and 1.08 V, ss at -40 °C and 1.32 V, and ss and ff with the passives at the opposite extreme. No block stopped working and no row was missed. The buffer's per-edge skew without mismatch drifts to 3.00 ps at ss_cold_high, against 1.0 ps at the five corners, and the whole circuit there gives HD2 of -53.6 dBm, inside the -45 dBm limit. doc/design_notes.md holds the tables.

## Known limits

- HD3 lies above the -41.2 dBm stretch bound at every corner, from -36.0 dBm at slow_cold to -23.6 dBm at fast_cold (extracted). The tank alone rejects the third harmonic by about 28 dB, so you still need a filter for the third harmonic.
- Drain efficiency reaches the 15% stretch bound only at tt and the fast corners, with 11.2% at slow_hot (extracted).
- With the antenna at VSWR 2:1 on the 100 Ohm side, the on cascode reaches 1.763 V at fast_cold, over the 1.65 V of the process specification. Every device holds 1.65 V up to a VSWR of 1.5:1 at fast_cold and up to at least 3.97:1 at tt. At the fast corners, keep the antenna within 1.5:1, or the on cascode is stressed beyond the process specification's limit.
- Three design budgets are missed while their limits are met. Supply power is 15.11 mW at tt against a 15 mW budget (limit 16 mW). HD2 of the worst mismatch sample is -43.31 dBm against a -44 dBm budget (limit -43 dBm). The buffer's per-edge skew under mismatch reaches 7.35 ps for the worst of twelve samples against 5 ps, and 8 of 100 samples exceed 5 ps (`make records-buffer`, schematic buffer with the extracted stage).
- The model reads 0.14 to 0.21 dB high in the low range, because the drains sit below VDD there while the model's block runs hold them at VDD, and 0.15 dB high at 85 °C at tt. Its HD2 output reads about 3 dB under the whole-circuit mismatch samples.
- The n-well junctions of the attenuator's switches are not in the extraction. The kit's diodes, sized from the drawn wells, stand in for them at the top level (ip/well_junctions.sp).
- Only output_stage and range_attenuator are drawn. The figures above carry estimated wire loads between the blocks and the schematics of lo_buffer and cascode_bias.
