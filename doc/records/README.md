# Jeweltx records

These files hold the long runs behind the datasheet, which are too long for CI. Each file is written by a make target, and `make plots` draws the datasheet's plots from these files alone.

## Making the records

Run `make extract` once, then one record target at a time. Each target runs `signoff sim` on its own output folder under build/records with up to `RECORD_JOBS` simulations at a time (3 unless you set it), then collects the figures of every run folder with tools/collect_records.py or tools/record.py. `make records-spectrum` runs one simulation, and `make loadpull` and `make switching` always run two at a time.

| Target | Runs | Record |
|---|---|---|
| `make records-codes` | `tx` and `codes` of signoff/records/records.toml at the five corners | power_vs_code.csv |
| `make records-spectrum` | `tx` at tt | spectrum_tt.csv |
| `make records-band` | `band` at fast_cold, tt and slow_hot, each at 2402, 2440 and 2480 MHz | band_edges.csv, a figure a row with a column a corner and frequency |
| `make records-supply` | `point` at tt for 1.08, 1.14, 1.20, 1.26 and 1.32 V | power_vs_supply.csv |
| `make records-temperature` | `point` at tt for -40, 0, 27 and 85 C | power_vs_temperature.csv |
| `make records-buffer` | `buffer` at slow_cold, 100 mismatch samples | mismatch_buffer.csv |
| `make records-stage` | `balance` of signoff/output_stage.toml at slow_cold, 100 mismatch samples | mismatch_stage.csv |
| `make records-mc` | `mc` at slow_cold, 12 mismatch samples, each with LON 5 ps late and 5 ps early | mismatch_mc.csv |
| `make loadpull` | `loadpull` of signoff/records/robustness.toml at fast_cold and tt | load_pull.csv, a figure a row with a column a corner |
| `make switching` | `switching` of signoff/records/robustness.toml at fast_cold and slow_hot | switching.csv, a figure a row with a column a corner |
| `make records-model` | `model` and `agree` of signoff/jeweltx.toml at the five corners, then tools/model_records.py over each corner's card | the model rows of power_vs_code.csv, power_vs_supply.csv, power_vs_temperature.csv and mismatch_mc.csv, and model_parameters.csv |

`make records-transistors` runs `make extract` and then `make records-codes`, `make records-supply`, `make records-temperature`, `make records-buffer`, `make records-stage` and `make records-mc` in turn. It leaves out `make records-spectrum`, `make records-band`, `make loadpull` and `make switching`, which you run on their own. Run `make records-model` after `make records-buffer` and `make records-stage`, because it maps their samples through the model's HD2. `make plots` needs matplotlib from requirements.txt, so run it as `make plots PYTHON=build/venv/bin/python` outside CI.

## Format

Each file of source rows starts with one comment line for each source of its rows, `# SOURCE: made by COMMAND`, which names the exact run and the netlist of every block in it. The next line is the header. The first column, `source`, is `transistors` for a row from a simulation of the circuit and `model` for a row from the Verilog-A model. The collector rewrites only the transistor rows and their comment line, and keeps the model's rows and comment as they are. tools/model_records.py does the same for the model's rows. The plots draw model rows as lines and transistor rows as markers.

| Record | Columns after the source |
|---|---|
| power_vs_code.csv | corner, range (high or low), code, antenna power in dBm |
| power_vs_supply.csv | supply in V, antenna power in dBm, at tt, 27 C, high range, code 15 |
| power_vs_temperature.csv | temperature in C, antenna power in dBm, at tt, 1.20 V, high range, code 15 |
| spectrum_tt.csv | harmonic, frequency in GHz, level at the antenna in dBm, at tt, high range, code 15 |
| mismatch_buffer.csv | corner, seed, the buffer's skew of the rising and falling edge pairs (signed, GATEN late is positive), the worse of the two, their mean with 5 ps and with no skew at the pins, the spread between unit gates, the duty cycle of each half and their difference |
| mismatch_stage.csv | corner, seed, fundamental drain current of each half in mA, their imbalance in % |
| mismatch_mc.csv | corner, seed, lon (late or early, the sign of the pins' 5 ps skew), antenna power, HD2 in dBm and HD2 in dBc, high range, code 15 |
| model_parameters.csv | corner, figure and value of every parameter, check and result that the `model` and `agree` benches printed, except the steps |

band_edges.csv, load_pull.csv and switching.csv are written by tools/record.py. Each starts with one comment line, `# made by make TARGET from COMMAND on NETLIST`, then a header of `figure` and one column for each corner. The columns of band_edges.csv are named CORNER_lo_frequency_FREQUENCY, with the LO frequency in Hz. Each row holds one figure that the bench or its post script printed, with every value in the unit that ends its name where it has one.

The model rows of mismatch_mc.csv take the slow_cold card with the mean skew (skew_ps) and the duty difference of the halves of the buffer sample, and the imbalance of the stage sample of the same seed. The buffer bench runs with LON 5 ps late, so every model row has lon late. The seed of a mismatch row is the sample number of signoff's fixed seeds. A buffer sample and a stage sample of the same seed are separate draws, and neither is the draw of the whole-circuit sample of that seed.

The spectrum takes the carrier from the lower and each harmonic from the higher of the two windows of benches/harmonics.py, so its first three lines equal the figures that `tx` printed at tt. The collector refuses a spectrum that differs from them by more than 0.002 dB.

## Plots

`make plots` reads the five records below and writes a PNG for each into doc. Each plot names the run of every source that it draws in a caption under its axes. The script stops with an error, and draws nothing, when a record is missing, its first line is not a comment naming its run, its header differs, or a cell is not a number or not one of the expected names.

| Plot | Record |
|---|---|
| doc/power_vs_code.png | power_vs_code.csv, both ranges, five corners, with the -3 dBm limit and the -2.5 dBm budget at code 15 |
| doc/power_vs_supply.png | power_vs_supply.csv |
| doc/power_vs_temperature.png | power_vs_temperature.csv |
| doc/spectrum_tt.png | spectrum_tt.csv, with the HD2 limit and the HD3 stretch bound |
| doc/hd2_mismatch.png | mismatch_mc.csv, HD2 of each sample against the share of samples at or below it, with the -43 dBm limit and the -44 dBm budget |

## What the records show

All figures below come from the transistors of the circuit with its HD3 trap, with output_stage and range_attenuator from their merged extraction, hd3_trap from Magic's extraction with the lumped inductors of ip/trap_inductors.sp, and lo_buffer and cascode_bias from their schematics. The exceptions are the buffer and stage mismatch records, which are block runs, and the model's mapping of them, described below.

### Power, code and range

At tt the antenna power rises from -0.70 dBm at 1.08 V to 2.55 dBm at 1.32 V, and falls from 1.16 dBm at -40 C to 0.91 dBm at 85 C. Code 4 lies 11.1 to 11.3 dB under code 15 in both ranges at every corner, against 11.5 dB for ideal current steps, and the range step at code 15 lies from 20.12 to 20.55 dB. At code 15 in the high range the power lies from -2.49 dBm at slow_hot to 3.44 dBm at fast_cold (`make records-codes`).

### Band edges

`make records-band` runs code 15 at 2402, 2440 and 2480 MHz. The carrier, HD2, HD3 and the on cascode's peak are those of the high range.

| Corner | Frequency (MHz) | Carrier (dBm) | HD2 (dBm) | HD3 (dBm) | Range step (dB) | On cascode peak (V) |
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

At slow_hot the carrier at 2480 MHz lies 0.13 dB under the -2.5 dBm budget and 0.37 dB over the -3 dBm limit. HD3 is highest at 2480 MHz at every corner, 1.2 dB over 2402 MHz at fast_cold, 3.7 dB at slow_hot and 5.0 dB at tt.

### Spectrum

At tt, high range, code 15, the antenna spectrum reads 1.08 dBm at the carrier, -62.2 dBm at 2f0, -48.2 dBm at 3f0, -64.6 dBm at 4f0 and -41.3 dBm at 5f0 (`make records-spectrum`).

### Antenna mismatch and pin changes

With the antenna at VSWR 2:1 the largest device peak is the on cascode's 1.679 V at fast_cold on the 100 Ohm side, over 1.65 V. Every device holds 1.65 V up to a VSWR of 1.78:1 at fast_cold and up to at least 3.97:1 at tt, the top of the search (`make loadpull`). After EN rises the carrier settles within 0.2 dB in 2.5 ns at fast_cold and 4.8 ns at slow_hot (`make switching`). load_pull.csv and switching.csv hold every figure.

### Mismatch

The buffer record simulates the schematics of lo_buffer and cascode_bias with the merged extraction of output_stage, and the stage record simulates Magic's extraction of output_stage through signoff/output_stage.toml. Neither block run includes the HD3 trap, which loads neither the buffer's gates nor the stage's balance bench.

Over 100 buffer samples at slow_cold the per-edge skew has a mean of 3.05 ps and a worst of 7.85 ps (seed 7), and 10 samples exceed 5 ps. Taken in the eight groups of twelve consecutive seeds from 1 to 96, the worst sample of each group lies from 5.08 to 7.85 ps, so the 5 ps budget for the worst of twelve is missed in all eight groups. The duty difference of the halves spreads with a standard deviation of 1.08%, against 1.72% before the buffer's NAND and second stage were enlarged. Over 100 stage samples the imbalance of the halves lies from -0.42 to 0.73%, with a standard deviation of 0.25%.

The twelve whole-circuit samples at slow_cold give HD2 from -63.6 to -48.8 dBm with LON 5 ps late and from -67.1 to -45.9 dBm with LON 5 ps early, the worst in seed 2 in both signs, against the -43 dBm limit and the -44 dBm budget (`make records-mc`).

Through the model, which takes each buffer sample's mean skew and the halves' duty difference with LON 5 ps late, the 100 buffer and stage samples give HD2 from -68.6 to -41.4 dBm, the worst in seed 95. 98 of the 100 lie at or below -43 dBm. Taken in the eight groups of twelve consecutive seeds, the worst of each group lies from -50.1 to -41.4 dBm, above -43 dBm in two of the eight groups. The model's median over seeds 1 to 12 lies 2.8 dB over the median of the twelve whole-circuit samples with LON late (`make records-model`). The mapping's block samples are separate draws from the whole-circuit samples.

### Model against transistors

At the transistor points of power_vs_code.csv the model lies from -0.03 to 0.07 dB of the transistors in the high range, and reads high by 0.03 to 0.22 dB in the low range. Against supply at tt it reads 0.26 dB high at 1.08 V and 0.09 dB low at 1.32 V, and against temperature 0.19 dB high at 85 C.
