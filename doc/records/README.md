# Jeweltx records

These files hold the long runs behind the datasheet, which are too long for CI. Each file is written by a make target, and `make plots` draws the datasheet's plots from these files alone.

## Making the records

Run `make extract` once, then one record target at a time. Each target runs `signoff sim` on its own output folder under build/records with up to `RECORD_JOBS` simulations at a time (3 unless you set it), then collects the figures of every run folder with tools/collect_records.py.

| Target | Runs | Record |
|---|---|---|
| `make records-codes` | `tx` and `codes` of signoff/records/records.toml at the five corners | power_vs_code.csv, spectrum_tt.csv |
| `make records-supply` | `point` at tt for 1.08, 1.14, 1.20, 1.26 and 1.32 V | power_vs_supply.csv |
| `make records-temperature` | `point` at tt for -40, 0, 27 and 85 C | power_vs_temperature.csv |
| `make records-buffer` | `buffer` at slow_cold, 100 mismatch samples | mismatch_buffer.csv |
| `make records-stage` | `balance` of signoff/output_stage.toml at slow_cold, 100 mismatch samples | mismatch_stage.csv |
| `make records-mc` | `mc` at slow_cold, 12 mismatch samples | mismatch_mc.csv |
| `make loadpull` | `loadpull` of signoff/records/robustness.toml at fast_cold and tt | load_pull.csv, a figure a row with a column a corner |
| `make switching` | `switching` of signoff/records/robustness.toml at fast_cold and slow_hot | switching.csv, a figure a row with a column a corner |
| `make records-model` | `model` and `agree` of signoff/jeweltx.toml at the five corners, then tools/model_records.py over each corner's card | the model rows of power_vs_code.csv, power_vs_supply.csv, power_vs_temperature.csv and mismatch_mc.csv, and model_parameters.csv |

`make records-transistors` runs `make extract` and then every transistor target above in turn. Run `make records-model` after `make records-buffer` and `make records-stage`, because it maps their samples through the model's HD2. `make plots` needs matplotlib from requirements.txt, so run it as `make plots PYTHON=build/venv/bin/python` outside CI.

## Format

Each file starts with one comment line for each source of its rows, `# SOURCE: made by COMMAND`, which names the exact run and the netlist of every block in it. The next line is the header. The first column, `source`, is `transistors` for a row from a simulation of the circuit and `model` for a row from the Verilog-A model. The collector rewrites only the transistor rows and their comment line, and keeps the model's rows and comment as they are. tools/model_records.py does the same for the model's rows. The plots draw model rows as lines and transistor rows as markers.

| Record | Columns after the source |
|---|---|
| power_vs_code.csv | corner, range (high or low), code, antenna power in dBm |
| power_vs_supply.csv | supply in V, antenna power in dBm, at tt, 27 C, high range, code 15 |
| power_vs_temperature.csv | temperature in C, antenna power in dBm, at tt, 1.20 V, high range, code 15 |
| spectrum_tt.csv | harmonic, frequency in GHz, level at the antenna in dBm, at tt, high range, code 15 |
| mismatch_buffer.csv | corner, seed, the buffer's skew of the rising and falling edge pairs (signed, GATEN late is positive), the worse of the two, their mean with 5 ps and with no skew at the pins, the spread between unit gates, the duty cycle of each half and their difference |
| mismatch_stage.csv | corner, seed, fundamental drain current of each half in mA, their imbalance in % |
| mismatch_mc.csv | corner, seed, antenna power, HD2 in dBm and HD2 in dBc, high range, code 15 |
| model_parameters.csv | corner, figure and value of every parameter, check and result that the `model` and `agree` benches printed, except the steps |

The model rows of mismatch_mc.csv take the slow_cold card with the worse per-edge skew of the buffer sample and the imbalance of the stage sample of the same seed. The seed of a mismatch row is the sample number of signoff's fixed seeds. A buffer sample and a stage sample of the same seed are separate draws, and neither is the draw of the whole-circuit sample of that seed.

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

All figures below come from the transistors, with output_stage and range_attenuator from their merged extraction and lo_buffer and cascode_bias from their schematics, except the stage's imbalance, which simulates Magic's extraction of output_stage through signoff/output_stage.toml.

At tt the antenna power rises from -0.09 dBm at 1.08 V to 3.07 dBm at 1.32 V, and falls from 1.71 dBm at -40 C to 1.49 dBm at 85 C. Code 4 lies 11.1 to 11.3 dB under code 15 in both ranges at every corner, against 11.5 dB for ideal current steps, and the range step at code 15 lies from 19.50 to 20.74 dB.

Over 100 buffer samples at slow_cold the per-edge skew has a mean of 2.87 ps and a worst of 7.35 ps (seed 7), and 8 samples exceed 5 ps. Taken in the eight groups of twelve consecutive seeds from 1 to 96, the worst sample of each group lies from 4.51 to 7.35 ps, so the 5 ps budget for the worst of twelve is missed in five of the eight groups. The duty difference of the halves spreads with a standard deviation of 1.72%. Over 100 stage samples the imbalance of the halves lies from -0.42 to 0.75%, with a standard deviation of 0.25%. The twelve whole-circuit samples give HD2 from -57.2 to -43.3 dBm, the worst in seed 2, against the -43 dBm limit and the -44 dBm budget.

Through the model, the 100 buffer and stage samples give HD2 from -73.0 to -46.0 dBm, so all of them lie at or below -43 dBm. The model's median lies 2.9 dB under the median of the twelve whole-circuit samples and its worst 2.7 dB under their worst, so the mapping does not hold and its yield of 100 in 100 is optimistic (doc/datasheet.md gives the reason). That mapping took each sample's per-edge skew and ran before the model took the halves' difference of on-time. It has not been run again.
