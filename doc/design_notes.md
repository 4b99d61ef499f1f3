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

The unit current spreads from 398 uA to 813 uA, a factor of 2.04 or 6.2 dB in power. That alone is inside the 7 dB budget on the spread of output power, but the whole circuit spreads 8.3 dB from slow_cold to fast_cold (tx), because the LO edges are slower at the slow corners, so the budget is missed. VCAS stays within 25 mV of 0.61 V at every corner, so the replica has removed the threshold term. What is left is the supply and the rppd sheet resistance, which both move the current the same way at each extreme.

### Bias variants

Four variants of the replica divider were run at the five corners in a scratch DC deck that is not kept in the project, with the unit sized as the replica each time. With a 16u/0.13u cascode and the VOFF string taking 10% of the replica current the spread was 8.0 dB. A 32u/0.13u cascode with a string of 52 kOhm gave 6.7 dB, and lengthening that cascode to 0.3 um gave 6.1 dB. A 48u/0.3u cascode over an 8u LO transistor gave 5.6 dB, at twice the gate area on VCAS. The design keeps 24u/0.3u over 6u, which gives the 6.2 dB above at half that area. A replica whose LO transistor is narrower than the unit's raises VCAS most where that transistor is weakest, at low supply and slow process. Run in the window bench at 2u, 1u and 0.6u, it widened the spread instead (2.07, 2.23 and 2.46 in current from slow_hot to fast_cold), because the faster cascodes turn the raised VCAS into even more current. No variant of a resistor divider removes the supply term, because the replica current is VDD less VCAS over the top resistor.

### Choice of load

The window is bounded from below by the specification's -3 dBm (budget -2.5 dBm) at the slow corners. From above, at the fast corners, it is bounded by the parked cascode's drain to source voltage, by the on cascode's, by 0.2 dB of compression and by HD2 in dBm. At 1.32 V the parked cascode allows a swing of 0.33 V a side, 0.66 V differential. The antenna power at that swing falls as the load rises:

| Differential load | Antenna power at 0.66 V differential | Window above -2.5 dBm |
|---|---|---|
| 150 Ohm | +0.5 dBm | 3.0 dB |
| 200 Ohm | -0.7 dBm | 1.8 dB |
| 250 Ohm | -1.7 dBm | 0.8 dB |

The powers follow from P = V²/2R less the balun's 1.1 dB. The load is set to 150 Ohm, the lowest of the 150 to 250 Ohm range of the plan, because it gives the widest window. With a spread of 6.2 dB in DC, and 8.3 dB from slow_cold to fast_cold in the whole circuit, a window of 3.0 dB cannot hold all five corners. The unit current is set for about 0 dBm at tt, which keeps the supply power at tt at 12.5 mW. The slow corners then deliver -5.1 and -4.8 dBm against the -3 dBm limit, and at fast_cold the parked cascode reaches 1.76 V at code 14 (tx, schematic). Both stand in signoff/pending. Raising the unit current by the 2.5 dB that the slow corners lack would take the supply power at tt to about 16 mW, the limit, and the parked cascode further over its limit, so the bias itself must lose spread.

The balun for 150 Ohm has primary halves of 0.88 nH and a secondary of 1.32 nH (benches/balun.sp). In an AC sweep of that model in a scratch deck, with 1.34 pF across the primary, it presents 149 Ohm at 2.44 GHz with a loaded Q of 3.0, passes the power with 1.07 dB of loss and rejects the differential second harmonic by 13.2 dB (33 Ohm at 4.88 GHz).

## Design failures

### Cascode gates settled in 4 ns

The first tx run at tt never settled. The carrier rose by 0.3 dB over the last 16 LO periods and harmonics.py refused the run. The cascode gate node of each group is decoupled by its own MIM capacitor and was fed from VCAS through a single PMOS whose n-well sat at VDD. At 0.6 V on both sides of that device its body effect left it barely on, about 4 kOhm against 0.9 pF of gate and decoupling capacitance, so the node recovered from the start-up step with a time constant of about 4 ns. The switch is now a pass gate whose PMOS sits in an n-well at VCAS and whose NMOS is driven by CODE. At slow_cold the PMOS still has only about 0.1 V of overdrive, so its width follows the group's gate capacitance (6u to 48u), and the group decoupling capacitors and the VCAS capacitor were made smaller. The gate nodes now settle with the carrier by about 5 ns at slow_cold.

### Later runs of the tx bench kept the state of the first

The tx bench runs four transients in one deck. In its first form the low-range run, started after `alter` of the RANGE source, began at the high range's carrier and decayed over 10 ns, so harmonics.py refused it. The EN-low run showed 1.4 mA flowing from the centre tap into VDD at its first time point, which an operating point of the same circuit on its own does not show. A second `tran` in the same circuit had started from the state of the run before. The pins are now set by parameters, and each further run changes them with `alterparam` and starts after a `reset`, so every run begins at its own operating point.

### Attenuator switch gates settled in 14 ns

The first attenuator fed its switch gates through 20 kOhm. Against about 0.7 pF of switch gate that is a time constant of 14 ns, longer than the whole run, and the gates carried their start-up offset into the measured windows. The gate resistors are now 1 kOhm. That is still ten times the reactance of the gate at 2.44 GHz, so the gates follow the RF swing, and it settles in under 1 ns.

### The fast_hot run drifted for 10 ns

With the 1 kOhm gate resistors, tx at fast_hot still drifted by 0.08 dB between its two windows. The switch gates rectify part of the RF swing, and their average sat up to 30 mV above VDD. The rectified current returns through the RANGE inverter and buffer, which were 1u/0.5u devices. A few kOhm of output resistance behind about 3 pF of switch gates settled in about 25 ns. The inverter and buffer are now 12u/6u, and the run settles within 0.005 dB by 6 ns. The midpoint of each off shunt stack was also pumped to 1.41 V at fast_hot, 90 mV above VDD, with no DC path of its own. Each midpoint now has 1 kOhm to VDD. The midpoint is a virtual ground for the differential signal, so the resistor carries only common mode.

### The slow corners deliver less current in the transient than in the DC window

At slow_cold the window bench gives 398 uA a unit with the LO gate held at VDD, but the whole circuit draws only 3.7 mA from the centre tap, 62% of the 6.0 mA that the DC figure implies. At tt the ratio is 86%. At slow_cold the unit gates rise in about 80 ps (20 to 80%) and peak at 1.03 V, so the LO transistors conduct fully for a smaller part of each half period. The transient spread from slow_cold to fast_cold is 8.7 dB at the antenna against 6.2 dB in DC. Two attempts on the drive were run on the whole circuit at slow_cold, tt and fast_cold (a scratch copy of the tx stimulus, not kept). Unit drivers of 2.5u/1.7u with a third stage of 11u/5.5u raised slow_cold from -5.9 to -5.0 dBm and tt from -0.33 to -0.08 dBm, but the LO buffer then takes 3.35 mW at tt against its 3 mW budget, so it was not kept. LO transistors of 10u with the same drivers lowered slow_cold to -6.7 dBm, because the larger gates slowed the edges further and the replica moved VCAS down by 20 mV.

## LO buffer

The buffer's chains and cross-coupled pairs are sized in ip/lo_buffer.sp. The unit drivers carry no pair of their own. A pair on every unit gate, 15 a half, was tried at 0.6u/0.4u and at 1.0u/0.6u and took 3.26 and 3.59 mW at tt against the 3 mW budget, with the slow_cold edge slowed from 80 to 94 ps, so the pair on the third stage aligns the edge that all 30 unit drivers see. This departs from the plan's pairs after every stage, and the table in doc/design_review.rst records it.

### The average skew hid a per-edge error

The buffer bench first reported the skew as the mean of the rising-edge and falling-edge pairs, 0.21 ps at tt. Taken edge by edge, the P rising edge trailed the opposite N falling edge by 4.4 ps at tt while the falling pair led by about the same, so the halves differed in duty cycle. A difference of duty between the halves converts the common-mode second harmonic into a differential one, and under mismatch it grew to 14.7 ps in seed 12 at slow_cold, where the mc bench gave -37.8 dBm of HD2 against the -43 dBm limit. The bench now prints each edge pair and the worse of the two as skew_edge_ps, and the duty difference of the halves.

### Attempts on the mismatch skew

Each attempt ran copies of the signoff decks for the buffer bench at slow_cold with mismatch seeds 1 to 12 or a subset, outside signoff. The worst figure is the largest per-edge skew over the seeds run.

| Attempt | tt power (mW) | Worst per-edge skew (ps) |
|---|---|---|
| First cut | 2.72 | 14.7 |
| Pairs of 0.6u/0.4u on every unit gate | 3.26 | 11.5 (seeds 1 to 5 and 12) |
| Pairs of 1.0u/0.6u on every unit gate | 3.59 | 16.6 |
| Second and third stage pairs doubled, header and footer doubled | 2.94 | 16.4 |
| No pairs at all | | 24.2 |
| Pairs at 0.26 um length and twice the width | | latched at slow_cold |
| Larger NAND and second stage | 2.84 | 13.4 (9 seeds) |
| Unit driver PMOS of 2u | | 25 systematic |
| Faster second and third stages | 2.88 | 12.6 |
| The same with a 1.1u unit driver NMOS (kept) | 2.92 | 10.0 |
| The same with a 3u/2.2u NAND | 3.00 | 8.6 (9 seeds) |

The kept design puts the systematic per-edge skew of tt (+1.17 ps) and slow_cold (-1.64 ps) on either side of zero. Without mismatch the worst per-edge skew is 1.17 ps at tt, 2.65 ps at slow_cold, 4.17 ps at slow_hot, 0.43 ps at fast_cold and 1.22 ps at fast_hot, against the 1.0 ps budget. Under mismatch at slow_cold the duty difference of the halves now spans -6.6% to +5.5%, against -13.3% to +12.1% before. These figures come from `signoff sim signoff/jeweltx.toml buffer` at the five corners and with `--samples 12` at slow_cold, on the schematic. The remaining offsets come from mismatch in the chain and the unit drivers, which the slow edges at slow_cold magnify. Stronger pairs latch or widen the duty spread, and pairs on the unit gates cost more power than the budget allows.

## Range attenuator

### Loss in the high range

The attenuator's loss in the high range is measured by its block bench against the same stage wired straight to a balun tuned on its own. With 20 kOhm gate resistors the first cut lost 0.92 dB at tt, and once the resistors were cut to 1 kOhm for settling it lost 1.61 dB. A scratch AC breakdown at tt put 0.85 dB in the off shunt stacks, whose capacitance drew current through the arm halves, and 0.73 dB in the bypass, of which about 0.5 dB was its gate resistors carrying the swing.

| Attempt | Loss at tt (dB) | Loss at fast_hot (dB) | Off margin at fast_hot (V) |
|---|---|---|---|
| First cut with 1 kOhm gate resistors | 1.61 | 2.04 | 0.064 |
| Shunt switches moved to the outer ends of their arms | 1.11 | 1.80 | 0.050 |
| Shunt gates coupled to their outer node, midpoints 0.15 V below VDD | 1.29 | 1.51 | 0.105 |
| Bypass gates at 5 kOhm, about 5 ns (not kept) | 0.86 | 1.17 | |
| Bypass gates coupled to each other at 570 Ohm, tuning at 0.47 pF | 1.21 | 1.43 | 0.105 |
| The same with the midpoints held at VDD (kept) | 1.21 | 1.60 | 0.050 |

The rows come from `signoff sim signoff/jeweltx.toml attenuator` on the schematic, except the 5 kOhm row, which comes from scratch transients. The divider that held the midpoints 0.15 V below VDD drew 0.31 mA from VDD whether the driver was enabled or not, which breaks the 20 uA budget with EN low, so the midpoints are held at VDD and the off margin at fast_hot is open. A switch with its gate held fully through a resistor of 1 kOhm puts the whole swing across that resistor. Raising the bypass gate resistors to 5 kOhm would take 0.35 dB back but sets a time constant of about 5 ns, longer than the whole-circuit benches allow for settling.

Moving the shunt switches from the midpoint of each bridged arm to its outer ends changes the block description of the plan, so it has a row of its own in doc/design_review.rst. An off switch on the drain or balun node is then a plain capacitance that the tuning absorbs, where between two arm halves it drew its current through them.

### Other failures on the way

- The first tuning capacitor, 17.5u square, put the high range's peak near 2.29 GHz and gave 18.3 dB and 1.48 dB of loss. The capacitor was set by AC sweeps in scratch decks and the arms re-centred.
- The AC model and the transient disagreed on the ratio, 20.0 dB against 20.56 dB for the same arms. The arms were set by two steps of the transient.
- At slow_hot the first cut's ratio fell to 18.87 dB against the 19 dB budget, because worst-case resistors and slower switches raise every arm. With the switches at the arm ends the whole circuit gives 19.3 dB or more at every corner (tx, schematic).

### tx read the shunt switches at their old terminals

When the shunt switches moved to the outer ends of their arms, the tx bench still took each switch's voltages between the arm node and the midpoint, which is now an arm resistor. The peaks it printed for the switches in the high range were those of the resistor. The bench now reads each switch between its outer node and the arm node. At fast_cold the switches peak at 1.48 V gate to channel and 0.48 V drain to source (tx, schematic).
