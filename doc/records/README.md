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

`make records-transistors` runs `make extract` and then every target above in turn. `make plots` needs matplotlib from requirements.txt, so run it as `make plots PYTHON=build/venv/bin/python` outside CI.

## Format

Each file starts with one comment line for each source of its rows, `# SOURCE: made by COMMAND`, which names the exact run and the netlist of every block in it. The next line is the header. The first column, `source`, is `transistors` for a row from a simulation of the circuit and `model` for a row from the Verilog-A model. The collector rewrites only the transistor rows and their comment line, and keeps the model's rows and comment as they are. The plots draw model rows as lines and transistor rows as markers.

| Record | Columns after the source |
|---|---|
| power_vs_code.csv | corner, range (high or low), code, antenna power in dBm |
| power_vs_supply.csv | supply in V, antenna power in dBm, at tt, 27 C, high range, code 15 |
| power_vs_temperature.csv | temperature in C, antenna power in dBm, at tt, 1.20 V, high range, code 15 |
| spectrum_tt.csv | harmonic, frequency in GHz, level at the antenna in dBm, at tt, high range, code 15 |
| mismatch_buffer.csv | corner, seed, the buffer's skew of the rising and falling edge pairs (signed, GATEN late is positive), the worse of the two, their mean with 5 ps and with no skew at the pins, the spread between unit gates, the duty cycle of each half and their difference |
| mismatch_stage.csv | corner, seed, fundamental drain current of each half in mA, their imbalance in % |
| mismatch_mc.csv | corner, seed, antenna power, HD2 in dBm and HD2 in dBc, high range, code 15 |

The seed of a mismatch row is the sample number of signoff's fixed seeds. A buffer sample and a stage sample of the same seed are separate draws, and neither is the draw of the whole-circuit sample of that seed.

The spectrum takes the carrier from the lower and each harmonic from the higher of the two windows of benches/harmonics.py, so its first three lines equal the figures that `tx` printed at tt. The collector refuses a spectrum that differs from them by more than 0.002 dB.
