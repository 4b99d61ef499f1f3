# Jeweltx design notes

These notes keep the sizing decisions that the netlists cannot explain on one line, and every design failure met on the way with its cause and fix. Every figure names the bench of `signoff/jeweltx.toml` that made it, and all of them come from the schematic.

## Power window

The output power of Jeweltx is set by the unit current, so the first measurement is the DC bench `window`. It holds every LO gate high, sets code 15 and sweeps one drain, and prints the unit current with the drain at VDD, VCAS, VOFF and the knee where the current has fallen by 10%. The available downward swing is VDD less the knee. The upward swing is bounded by the 1.65 V device limit on a parked cascode (review case S1), whose source node sits at about 0 V while the drain crest passes, so it is 1.65 V less VDD.

| Corner | Unit current (uA) | VCAS (V) | VOFF (V) | Knee (V) | Swing down (V) | Swing up (V) |
|---|---|---|---|---|---|---|
| tt | 590 | 0.602 | 0.241 | 0.619 | 0.58 | 0.45 |
| slow_cold | 398 | 0.625 | 0.250 | 0.593 | 0.49 | 0.57 |
| slow_hot | 409 | 0.601 | 0.240 | 0.575 | 0.51 | 0.57 |
| fast_cold | 813 | 0.605 | 0.242 | 0.644 | 0.68 | 0.33 |
| fast_hot | 794 | 0.600 | 0.240 | 0.618 | 0.70 | 0.33 |

The unit current spreads from 398 uA to 813 uA, a factor of 2.04 or 6.2 dB in power, which is inside the 7 dB budget. VCAS stays within 25 mV of 0.61 V at every corner, so the replica has removed the threshold term. What is left is the supply and the rppd sheet resistance, which both move the current the same way at each extreme.

### Bias variants

Four variants of the replica divider were run at the five corners in a scratch DC deck that is not kept in the project, with the unit sized as the replica each time. With a 16u/0.13u cascode and the VOFF string taking 10% of the replica current the spread was 8.0 dB. A 32u/0.13u cascode with a string of 52 kOhm gave 6.7 dB, and lengthening that cascode to 0.3 um gave 6.1 dB. A 48u/0.3u cascode over an 8u LO transistor gave 5.6 dB, at twice the gate area on VCAS. The design keeps 24u/0.3u over 6u, which gives the 6.2 dB above at half that area. No variant of a resistor divider removes the supply term, because the replica current is VDD less VCAS over the top resistor.

### Choice of load

The window is bounded from below by the specification's -3 dBm (budget -2.5 dBm) at the slow corners. From above, at the fast corners, it is bounded by the parked cascode's drain to source voltage, by the on cascode's, by 0.2 dB of compression and by HD2 in dBm. At 1.32 V the parked cascode allows a swing of 0.33 V a side, 0.66 V differential. The antenna power at that swing falls as the load rises:

| Differential load | Antenna power at 0.66 V differential | Window above -2.5 dBm |
|---|---|---|
| 150 Ohm | +0.5 dBm | 3.0 dB |
| 200 Ohm | -0.7 dBm | 1.8 dB |
| 250 Ohm | -1.7 dBm | 0.8 dB |

The powers follow from P = V²/2R less the balun's 1.1 dB. The load is set to 150 Ohm, the lowest the balun allows at a loaded Q of 3, because it gives the widest window. With a spread of 6.2 dB the window of 3.0 dB cannot hold all five corners. The slow corners are placed at the specification's limit with margin, and the fast corners then exceed the parked cascode's 1.65 V at codes below 15. That excess is the open row off_cascode_voltage in signoff/pending, with its figure from `tx`.

The balun for 150 Ohm has primary halves of 0.88 nH and a secondary of 1.32 nH (benches/balun.sp). With 1.34 pF across the primary it presents 149 Ohm at 2.44 GHz with a loaded Q of 3.0, passes the power with 1.07 dB of loss and rejects the differential second harmonic by 13.2 dB (33 Ohm at 4.88 GHz).

## Design failures

### Cascode gates settled in 4 ns

The first tx run at tt never settled. The carrier rose by 0.3 dB over the last 16 LO periods and harmonics.py refused the run. The cascode gate node of each group is decoupled by its own MIM capacitor and was fed from VCAS through a single PMOS whose n-well sat at VDD. At 0.6 V on both sides of that device its body effect left it barely on, about 4 kOhm against 0.9 pF of gate and decoupling capacitance, so the node recovered from the start-up step with a time constant of about 4 ns. The switch is now a pass gate whose PMOS sits in an n-well at VCAS and whose NMOS is driven by CODE. The node now follows VCAS within 1 mV after 5 ns and the run settles.
