# Jeweltx design notes

These notes keep the sizing decisions that the netlists cannot explain on one line, and every design failure met on the way with its cause and fix. Every figure names the run that made it and says whether it comes from the schematic or from the extracted layout. A run named `tx` or `attenuator` is `signoff sim signoff/jeweltx.toml BENCH --corner CORNER`, which simulates the merged extraction of output_stage and range_attenuator and the schematic of lo_buffer and cascode_bias. Figures from before the layout existed say "schematic".

## Power window

The output power of Jeweltx is set by the unit current. The window is bounded from below by the specification's -3 dBm at the slow corners (budget -2.5 dBm). From above, at the fast corners, it is bounded by the crest on the on cascode, the off margin of the attenuator's shunt switches at the fast_hot trough, 0.2 dB of compression at code 15 (a last step of at least 0.4 dB), HD2 in dBm and the supply power at tt. A parked group is held off at both ends, its unit drivers gated by CODE<k> in lo_buffer and its cascode gates at VDD, so no parked device bounds the window any more.

The table gives every floor and ceiling from the `tx` bench on the extracted core with the HD3 trap at the five corners (run `signoff sim signoff/jeweltx.toml tx --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`). The section on the HD3 trap gives the same rows before the trap.

| Corner | Antenna power (dBm) | Supply (mW) | On unit peak (V) | Parked unit peak (V) | Switch peak (V) | Off shunt margin (V) | Last step (dB) | HD2 (dBm) | HD2 (dBc) |
|---|---|---|---|---|---|---|---|---|---|
| Bound | at least -3, budget -2.5 | at most 16 at tt, budget 15 | at most 1.65 | at most 1.65 | at most 1.65 | at least 0.1 | at least 0.4 | at most -45 | budget -53 |
| slow_cold | -2.29 | 10.01 | 1.149 | 1.081 | 1.090 | 0.437 | 0.572 | -60.7 | -58.4 |
| slow_hot | -2.49 | 10.27 | 1.131 | 1.118 | 1.090 | 0.340 | 0.574 | -61.4 | -58.9 |
| tt | 1.08 | 15.65 | 1.256 | 1.138 | 1.211 | 0.294 | 0.566 | -62.2 | -63.3 |
| fast_cold | 3.44 | 22.63 | 1.488 | 1.042 | 1.329 | 0.258 | 0.564 | -68.3 | -71.7 |
| fast_hot | 3.15 | 22.49 | 1.393 | 1.128 | 1.330 | 0.150 | 0.575 | -63.8 | -66.9 |

The slow corners sit at the -2.5 dBm budget at 2440 MHz, 0.01 dB above it at slow_hot, and the fast corners keep every ceiling. The spread from slow_hot to fast_cold is 5.93 dB against the 6.5 dB budget. Supply power at tt is 15.65 mW, under the 16 mW limit and over the 15 mW budget, so the budget stands in signoff/pending. The LO buffer's larger early stages, sized for HD2 under mismatch, added 0.23 mW of it. Before the trap the slow corners sat 0.65 dB and more above the budget, and the trap's capacitance at f0 took 0.9 dB of that (section on the HD3 trap).

### Attempts on the window

Each attempt ran `tx` at the five corners. The first circuit ran on the schematic of every block. The second and third attempts ran on the merged extraction of the output stage with the attenuator's schematic, and the last two on the merged extraction of both blocks.

| Attempt | slow_cold (dBm) | slow_hot (dBm) | tt (dBm) | fast_cold (dBm) | Supply at tt (mW) |
|---|---|---|---|---|---|
| First circuit, 0.8 kOhm, VOFF parking, replica LO gate at VDD | -5.08 | -4.76 | 0.07 | 3.18 | 12.54 |
| Parking at VDD, LO-switched replicas, square unit gates, attenuator loss 0.2 dB, 0.8 kOhm | -0.39 | -0.57 | 3.10 | | 16.79 |
| Top resistor 1 kOhm | -1.30 | -1.41 | 2.18 | 4.86 | 15.67 |
| Top resistor 1 kOhm, extracted blocks with the well junctions | -1.24 | -1.40 | 2.13 | 4.86 | 15.66 |
| Top resistor 1.1 kOhm, extracted | -1.73 | -1.85 | 1.64 | 4.34 | 15.11 |
| HD3 trap, top resistor 1.1 kOhm, extracted with the drawn trap | | -2.75 | 0.81 | 3.15 | 15.10 |
| HD3 trap, top resistor 1.08 kOhm | -2.47 | -2.65 | 0.91 | 3.26 | 15.21 |
| HD3 trap, top resistor 1.05 kOhm | -2.30 | -2.49 | 1.09 | 3.44 | 15.41 |
| LO buffer resized for the difference of on-time, 1.05 kOhm (kept) | -2.29 | -2.49 | 1.08 | 3.44 | 15.65 |

The levers were taken in the order that the plan expected. Square unit gates at the slow corners let a unit's LO transistor conduct for the whole half period at slow_cold, and replicas switched by the real unit-gate drive make VCAS follow the edges that the units actually get. Together with the attenuator's loss, cut from 1.21 dB to about 0.2 dB, they raised the slow corners by more than 4 dB in the second row of the table, at the cost of supply power. The load stayed at 150 Ohm, where the window is widest. The last lever was the unit current, set by the replica's top resistor. The 1 kOhm attempt met every row but left the worst mismatch sample 0.14 dB over the HD2 limit. At 1.1 kOhm the slow_cold carrier, and with it that sample's HD2 in dBm, fell by about 0.5 dB.

### Choice of load

The load is the bench balun's 150 Ohm differential, the lowest of the plan's range, because it gives the widest window. At 1.32 V the antenna power for a given drain swing falls as the load rises:

| Differential load | Antenna power at 0.66 V differential | Window above -2.5 dBm |
|---|---|---|
| 150 Ohm | +0.5 dBm | 3.0 dB |
| 200 Ohm | -0.7 dBm | 1.8 dB |
| 250 Ohm | -1.7 dBm | 0.8 dB |

The powers follow from P = V²/2R less the balun's 1.1 dB. With parking at VDD the parked cascode no longer bounds the swing, and the table is kept only for the choice of load. The balun for 150 Ohm has primary halves of 0.88 nH and a secondary of 1.32 nH (benches/balun.sp). In an AC sweep of that model in a scratch deck, with 1.34 pF across the primary, it presents 149 Ohm at 2.44 GHz with a loaded Q of 3.0, passes the power with 1.07 dB of loss and rejects the differential second harmonic by 13.2 dB. With the HD3 trap between the stage and the attenuator, the balun has primary halves of 0.60 nH and a secondary of 0.82 nH, chosen for about 150 Ohm at the drains through the trap and its blockers, and its loaded Q is 4.0 (section on the HD3 trap).

### DC window

The `window` bench holds one replica's LO gate high and the other low, sets code 15 and sweeps one drain. It prints the unit current with the drain at VDD, VCAS and the knee where the current has fallen by 10% (run of the same command, schematic bias with extracted stage).

| Corner | Unit current (uA) | VCAS (V) | Knee (V) | Swing down (V) |
|---|---|---|---|---|
| slow_cold | 394 | 0.623 | 0.596 | 0.484 |
| slow_hot | 405 | 0.598 | 0.578 | 0.502 |
| tt | 581 | 0.599 | 0.624 | 0.576 |
| fast_cold | 796 | 0.601 | 0.650 | 0.670 |
| fast_hot | 780 | 0.595 | 0.623 | 0.697 |

The unit current spreads from 394 uA to 796 uA in DC, a factor of 2.02 or 6.1 dB in power, and the whole circuit spreads 6.2 dB from slow_hot to fast_cold. The edges no longer add spread, because the replicas see the unit gates' drive.

## Parking and the code step

A parked group's unit drivers sit behind a PMOS header driven by the inverted code bit, and a 0.3u NMOS clamp holds each parked unit gate at VSS. The group's cascode gates go to VDD through the pass gate's park PMOS, and the pass PMOS sits in an n-well on its own cascode gate node. With EN low and the LO running, the supply draws 4.71 uA at tt and at most 7.94 uA over the corners (tx, worst of codes 0, 14 and 15). The `code_step` bench steps the code from 7 to 8 at 4 ns and averages each node over LO periods. VCAS recovers with a time constant of at most 0.70 ns and group 3's cascode gates with at most 0.60 ns over the five corners, against 1 ns.

## LO buffer

The buffer's chains and cross-coupled pairs are sized in ip/lo_buffer.sp. Each half has a NAND on EN, a second stage and a third stage that all 15 unit drivers and the replica driver share, with a cross-coupled pair on each of the three. The NAND is a 12u PMOS over two 9u NMOS in series, the second stage 9.88u over 4.55u and the third 20u over 10u. The NAND pair is about two thirds as strong as the NAND's stack, and the second and third pairs are 0.25 and 0.12 of their stages. Each group's unit drivers take their supply through a PMOS header of 24u a unit, switched by the inverted code bit, and each unit gate has a 0.3u clamp to VSS. The unit driver is 3.0u over 1.8u, with the NMOS 0.155 um long. The replica drivers are 3.3u over 2.0u behind a header of 26.4u that is held on, so the replica gates see the edges that the units get and only EN parks them.

The `buffer` bench runs the buffer loaded by the output stage with 5 ps of skew at the LO pins and again with none (run `signoff sim signoff/jeweltx.toml buffer --corner tt,slow_cold,slow_hot,fast_cold,fast_hot`, the buffer's schematic loaded by the extracted output stage).

| Corner | Power (mW) | Per-edge skew, 5 ps at the pins (ps) | Duty of P (%) | Duty difference (%) | Gate rise, 20 to 80% (ps) | Gate peak (V) |
|---|---|---|---|---|---|---|
| slow_cold | 3.61 | 1.41 | 50.00 | 0.37 | 48.3 | 1.148 |
| slow_hot | 3.61 | 0.76 | 50.18 | 0.34 | 52.6 | 1.130 |
| tt | 4.69 | 1.20 | 50.26 | 0.25 | 35.2 | 1.255 |
| fast_cold | 5.89 | 0.82 | 49.99 | 0.05 | 24.0 | 1.377 |
| fast_hot | 5.97 | 0.80 | 49.95 | -0.05 | 27.5 | 1.366 |

The per-edge skew without mismatch reaches 1.41 ps at slow_cold and 1.20 ps at tt, over its 1.0 ps budget, and the buffer takes 4.69 mW at tt against its 4.5 mW budget. Both budgets were given up for the difference of on-time between the halves under mismatch, as the section on it below describes, and both stand in signoff/pending. About 0.65 ps of the per-edge skew is the pins' 5 ps that the weaker pairs let through, and HD2 at the five corners reads -60.7 dBm or lower (`tx`, extracted core).

### Attempts on the mismatch skew

The budget on the per-edge skew under mismatch is 5 ps for the worst of twelve samples at slow_cold. The earlier attempts, on the buffer before the unit drivers were gated, ran copies of the buffer deck at slow_cold outside signoff.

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
| The same with a 1.1u unit driver NMOS | 2.92 | 10.0 |
| The same with a 3u/2.2u NAND | 3.00 | 8.6 (9 seeds) |
| Gated unit drivers with headers and square edges at slow_cold, first sizing | | 6.21 |
| The same, second sizing | | 7.03 |
| The same, third sizing | | 7.24 |
| The third sizing with the 1.1 kOhm bias, loaded by the extracted output stage | 4.46 | 7.35 (seed 7) |
| Larger NAND and second stage, weaker second and third pairs, for the difference of on-time (kept) | 4.69 | 7.85 (seed 7) |

The gated rows up to the third sizing ran `signoff sim signoff/jeweltx.toml buffer --corner slow_cold --samples 12` on the buffer's schematic, and the last two rows are the first twelve seeds of `make records-buffer`. The first three gated sizings differ in the unit driver, the NAND pair and the header ratio, which the failures below describe. The third sizing held the per-edge skew without mismatch under 1 ps at every corner and gave up 1 ps of the best mismatch figure. The kept sizing gives up more of both, because its weaker pairs pass more of each half's own error as per-edge skew, in return for a smaller difference of on-time between the halves, which is what sets HD2 under mismatch (section below). Over 100 samples 10 exceed 5 ps, and the worst of twelve misses 5 ps in all eight groups of twelve seeds (`make records-buffer`). An estimate from the sample spread puts a worst of 5 ps at about 6 mW of buffer power, which the 4.5 mW budget does not allow, so the budget stands in signoff/pending. The HD2 rows that the skew feeds are met in both skew signs.

### Failures on the way

- A duty error common to both halves counted as skew in the first per-edge figure. The bench now takes each edge pair of opposite phases, which a common duty error leaves alone.
- Headers of 3 times the driver PMOS sagged at the rising edge and slowed the unit gate at slow_cold by 6 ps (buffer, schematic). The headers are 8 times the driver PMOS, which costs area only, since they never switch.
- A longer unit NMOS, tried for mismatch, broke the tracking of rise and fall delay over the corners.
- At 0.13 um the driver NMOS's halo raised its threshold more at cold than at hot, and the balance of rise and fall drifted by 0.8 ps from the cold corners to the hot ones. At 0.155 um it stays within 0.5 ps (buffer at the five corners, schematic).
- The pin skew of 5 ps went through the NAND unequally for the two edges until the NAND's pair was balanced.
- Adding or removing a device moves the draw of every later mismatch sample, so two such netlists are compared only over all twelve samples. A change of width or length alone keeps each device's draw in units of its own sigma, which the whole-circuit decks showed when read back with ngspice's @device[param].

### The average skew hid a per-edge error

The buffer bench first reported the skew as the mean of the rising-edge and falling-edge pairs, 0.21 ps at tt (buffer, schematic). Taken edge by edge, the P rising edge trailed the opposite N falling edge by 4.4 ps at tt while the falling pair led by about the same, so the halves differed in duty cycle. A difference of duty between the halves converts the common-mode second harmonic into a differential one. The bench now prints each edge pair, the worse of the two as skew_edge_ps, and the duty difference of the halves.

### The difference of on-time between the halves

The mismatch row first ran with LON 5 ps late only. Run with LON 5 ps early as well, which the specification allows as much as the other sign, the first sizing's worst sample, seed 2, read -41.73 dBm against the -43 dBm limit, where LON late gave -44.08 dBm (`signoff sim signoff/jeweltx.toml mc --corner slow_cold --samples 12`, extracted core). The `mc` bench now runs every sample in both signs, and the row hd2_mismatch_lon_early of signoff/jeweltx.toml holds the early sign to the same limit.

A threshold or length offset in one stage of one chain moves the rising and the falling crossings of its output by different amounts, so it changes that half's duty cycle. The cross-coupled inverters pin each edge of one half to the opposite edge of the other, and the error reappears as an equal and opposite one in the other half. The pairs therefore keep the per-edge skew small while the difference of on-time between the halves passes through them. Seed 2 had per-edge skews of 2.2 and -2.5 ps and a difference of on-time of 14.7 ps. Over the twelve samples the HD2 of the worst four followed -66.2 dBm plus 20 log10 of the difference in ps within about 0.5 dB. The pins' skew adds about 2 ps to the difference with its own sign, which is why seed 2 read 2.35 dB worse with LON early.

The contributions come from scratch runs of the buffer bench's first run at slow_cold, outside signoff, with one device at a time moved by one sigma of the kit's mismatch model in threshold (delvto), mobility (factuo) or length (2 nm). The draws of each device in each of the twelve whole-circuit samples were read back from the `mc` decks with ngspice's @device[param]. Summed over those draws, the sensitivities of a sizing gave the HD2 of its worst sample within about 0.5 dB before `mc` ran it. These are the largest terms of the first sizing, for one device of the P chain, whose mirror in the N chain adds as much again:

| Device | Difference of on-time for one sigma of threshold (ps) | For one sigma of length (ps) |
|---|---|---|
| NAND LO PMOS, 4u | 1.27 | 2.29 |
| NAND EN NMOS, 3u | 1.85 | 0.35 |
| NAND LO NMOS, 3u | 1.39 | 0.06 |
| NAND pair NMOS, 1.7u, each of two | 1.16 and 1.04 | 0.26 |
| Second stage NMOS, 3.5u | 2.05 | 0.34 |
| Second stage PMOS, 7.3u | 0.76 | 1.34 |
| Third stage PMOS, 20u | 0.37 | 1.15 |
| Third stage NMOS, 10u | 0.97 | 0.24 |
| One unit driver NMOS, averaged over 15 units | 1.34 | 0.24 |

Together they give a sigma of 7.0 ps. The NAND and the second stage dominate because their edges were the slowest of the chain. At slow_cold the NAND's output took about 100 ps to swing against its pair, and a threshold offset moves both crossings of a slow edge. The PMOS terms come mostly from length, because the kit's 2 nm of length mismatch is 1.8% of the current of a 0.13 um PMOS whatever its width.

The fix makes the early edges fast where it costs little supply power. The NAND's gates hang on the LO pins, so it is three times its first cut. Its pair is twice its first cut, so that the pins' skew is still taken out early. The second stage is 1.3 times its first cut, with its PMOS trimmed by 4% for the balance of rise and fall. The third pair is half its first cut, because a pair slows the edge that it fights. The sigma of the difference falls to 3.9 ps.

| Sizing | Sigma of the difference (ps, scratch) | Buffer at tt (mW) | Worst per-edge skew without mismatch (ps) | Worst of twelve, LON late and early (dBm) |
|---|---|---|---|---|
| First sizing | 7.0 | 4.46 | 0.74 | -44.08 and -41.73 |
| NAND 2 times, NAND pair 1.5 times | 5.0 | 4.60 | 0.87 | -46.68 and -44.01 |
| NAND and second stage with 0.18 um PMOS and 0.2 um NMOS | 3.9 | 4.77 | 1.75 | not run |
| Kept sizing with a 2u EN PMOS in the NAND | 3.8 | 4.65 | 1.26 | -48.98 and -46.16, parks the N gates high with EN low |
| Kept sizing | 3.9 | 4.69 | 1.41 | -48.76 and -45.93 |

The buffer figures come from the buffer deck's first run at the five corners, by `signoff sim signoff/jeweltx.toml buffer` for the first, fourth and last rows and by scratch copies of the deck for the other two. The HD2 comes from `signoff sim signoff/jeweltx.toml mc --corner slow_cold --samples 12` with each sizing in ip/lo_buffer.sp, except for the third row, whose HD2 was not run, and for the last row, which is the `signoff run signoff/jeweltx.toml` of the kept sizing.

### Failures on the way to the kept sizing

- The `mc` bench judged one sign of the pins' skew, the one in which seed 2's own imbalance cancelled part of it.
- Longer channels in the NAND and the second stage cut a PMOS's length sensitivity from 1.8% to 0.8% of its current, but NMOS and PMOS of those lengths weaken by different amounts from slow_cold to the other corners. The balance of rise and fall then moved by 2 ps across the five corners (scratch runs of the buffer's first run). The kept sizing stays at 0.13 um.
- Doubling the second or the third pair raised the sigma of the difference, to 5.6 and 5.1 ps from 5.0, and took 0.1 and 0.2 mW at tt (scratch).
- With a 2u EN PMOS in the NAND, EN low left the pairs' rails floating, and in the operating point a pair pulled nand_n to 0.28 V, so every N unit gate sat at VDD (`buffer` at tt, EN-low run). The bench read only the P gate then. The EN PMOS is as wide as the LO PMOS again, and the EN-low run now reads both halves' gates and replica gates.

## Mismatch

The `mc` bench runs the whole circuit in the high range at code 15 with twelve fixed mismatch seeds at slow_cold, each once with LON 5 ps late and once with LON 5 ps early (run `signoff sim signoff/jeweltx.toml mc --corner slow_cold --samples 12`, extracted blocks). The worst sample, seed 2, gives -48.76 dBm of HD2 with LON late and -45.93 dBm with LON early, against the -43 dBm limit of both rows and the -44 dBm budget. The twelve carriers lie from -2.39 to -2.16 dBm in either sign.

| Attempt | slow_cold carrier (dBm) | Worst HD2 of 12 (dBm) |
|---|---|---|
| First circuit, schematic | -5.1 | -41.9 |
| Gated unit drivers, 0.8 kOhm, extracted output stage | -0.39 at the corner | -42.2 |
| 1 kOhm, both blocks extracted | -1.33 to -1.12 | -42.86 |
| 1.1 kOhm, both blocks extracted | -1.82 to -1.61 | -43.31 |
| HD3 trap with 0.22 nH blockers, drawn trap, 1.05 kOhm | -2.48 to -2.27 | -44.08 |
| The same with 3% more unit current, LON 5 ps early | -2.40 to -2.16 | -41.73 |
| LO buffer resized for the difference of on-time, LON late and early (kept) | -2.39 to -2.16 | -48.76 and -45.93 |

## Range attenuator

### Loss in the high range

The attenuator's loss in the high range is measured by the `attenuator` bench against the same stage wired straight to a balun tuned on its own. The first cut lost 1.21 dB at tt against the 0.3 dB budget. These attempts ran the bench at tt and fast_hot on the schematic.

| Attempt | Loss at tt (dB) | Loss at fast_hot (dB) |
|---|---|---|
| Off shunt switches at the outer ends, midpoints at VDD | 1.23 | 1.86 |
| Switch wells on their outer nodes, so no junction forward-biases at the crest | 0.32 | 0.66 |
| Pi weighted towards the balun arm, small drain arm switch | 0.20 | 0.27 |
| Neutralising capacitors from the opposite outer node onto each arm node | 0.20 | 0.21 |
| Midpoints at 0.6 VDD from an rppd divider with EN and RANGE footers (kept) | 0.20 | 0.20 |

The bypass well sits on OUTP or OUTN, so its junctions never forward-bias at the crest, which rises about 0.5 V over VDD at fast_hot. Capacitance from the drain to ground draws its current through the bypass and costs power, so the pi puts most of its shunt on the balun side and keeps the drain arm switch at 180u. An off switch couples its outer node into its arm node through its overlap and its well junction. Left alone, that current flowed through the arm resistors, and a MIM from the opposite outer node cancels it. The midpoints sit at 0.6 VDD in the high range, which keeps the off shunt switches' |Vgs| 0.1 V or more under a |Vth| that the forward body bias has lowered. The divider draws 0.4 mW with EN high in the high range and nothing with EN low or in the low range.

### Failures on the way

- The first switch wells sat at VDD and forward-biased at the drain crest.
- A scratch AC deck and the transient bench disagreed on the ratio, 20.0 dB against 20.56 dB for the same arms, both on the schematic. The arms were set by two steps of the transient.
- Gate resistors large enough to cut the loss slowed the gates. The bypass gates settle through 15 kOhm in about 35 ns and the shunt gates in 20 and 70 ns after a change of RANGE. Each gate holds its level from the operating point, so the benches start settled.
- The rppd's contact resistance does not move with the corner in the kit, so the short arm resistors were sized at the corner with the longest arm.
- The first divider also drew its current in the low range. A footer on the buffered RANGE opens it there.
- The off margin first ignored the forward body bias of a switch whose well is at its outer node. tx now reads the margin against a PMOS whose body sits 0.35 V below its source.

### Extraction and the well junctions detuned the tank

The first extracted attenuator, in the `attenuator` bench at tt, lost 0.47 dB against 0.20 dB on the schematic. The extraction adds about 87 fF from DRAINP to OUTP, 73 fF from OUTP to its bypass gate and 30 fF from each drain to VSS, and the run did not separate their shares. Magic extracts no capacitance from an n-well to the substrate, and the switch wells on OUTP and OUTN cover 2140 um² each. With those junctions added as the kit's ddnwpsub diodes, sized from the drawn wells, the loss rose to 1.29 dB at tt and the ratio fell to 18.09 dB at slow_cold and 17.90 dB at slow_hot, under the 19 dB budget. The tank had moved below 2.44 GHz. Scratch copies of that run at tt and slow_cold, with the tuning MIM changed in the merged netlist, gave:

| Tuning MIM, each half | Loss at tt (dB) | Ratio at slow_cold (dB) |
|---|---|---|
| 10.9 um | 1.29 | 18.09 |
| 9.5 um | 0.70 | |
| 8.5 um | 0.43 | 19.19 |
| 7.5 um | 0.27 | 19.46 |
| 7.0 um (kept) | 0.22 | |
| 6.5 um | 0.19 | 19.62 |
| 6.0 um | 0.18 | |

At 7.0 um fast_hot gave 0.19 dB of loss and 20.72 dB of ratio, so the smaller sizes would gain little loss for a ratio nearer the 21 dB budget. The well diodes form one subcircuit in ip/well_junctions.sp, which the top level and the attenuator benches place beside the attenuator, because a cell's schematic holds only devices that its layout draws. signoff/pending carries that with a reason that starts with 'tool:'.

### tx read the shunt switches at their old terminals

When the shunt switches moved to the outer ends of their arms, the tx bench still took each switch's voltages between the arm node and the midpoint, which is now an arm resistor. The bench now reads each switch between its outer node and the arm node.

## Output stage layout

layout/draw.py draws the output stage from the kit's PCells into build/layout/output_stage.gds (`make layout`). The array is two rows of 17 columns at a pitch of 9.4 um, the 15 units of each half and a dummy at each end whose terminals are all on VSS. Each column holds unit i of both halves, one in each row, and the rows mirror about the horizontal axis. Group 0 takes the centre column, group 1 the two columns beside it, and groups 2 and 3 spread symmetrically outwards, with half of each larger group's P units in each row. DRAINP and DRAINN run as a mirrored pair of equal Metal4 and Metal5 buses, 3 um wide, in the channel between the rows. The switch section sits to the left of the array, one slice a group, with each pass PMOS in its own n-well tied to its cascode gate node. The script reads the device sizes and groups from ip/output_stage.sp, so a change of a switch size needs no edit of the script.

![Output stage layout](output_stage_layout.png)

`signoff run signoff/output_stage.toml` gave zero DRC errors, an LVS match of 80 devices and 39 ports, and an area of 4407.7 um² (200.35 by 22.00 um). Its own row, the imbalance of the halves' fundamental drain currents in `benches/stage_balance.sp`, read 0.04 to 0.15% on the extracted layout over the five corners, against a bound of 1%. The extraction puts 649 fF of wiring capacitance in the block, 113 fF on each drain, of which 38 fF couples DRAINP to DRAINN. The planted fault, one unit left out of the N half, was caught by LVS.

Where ip/output_stage.sp has no unit for a slot, because its Xlo_ or Xcascode_ line is missing, the script draws a dummy there with every terminal on VSS, and keeps that unit's gate port as a labelled Metal3 lead that connects to nothing. The script used to look up every unit by name, so a netlist that lacked a unit stopped `make layout` with a crash, which tells nothing about the circuit. Now a slip in the netlist reaches the drawn and extracted stage, where the benches measure it, and tools/merge_fingers.py drops the added dummies like the end ones. With the full netlist no slot is empty, so the drawn stage does not change. For the planted fault tests/faults/half_group.patch, which deletes units 11 to 14 from both halves, `make extract` on a patched copy gave a merged netlist with 11 cascodes on each of DRAINP and DRAINN, 4 of them on cascode_gate3 (extracted layout).

### Failures on the way

- A Via1 box of 0.19 um gave no cut because of rounding, and LVS saw 396 separate fingers. The cut count now allows for rounding.
- Group 0's VDD rail ended short of its tie, the Metal3 cascode gate lines spanned only their own tracks, and a via pad came within 0.13 um of a strip end (M1.b). Each was extended or moved.
- In the extraction of the first draft, DRAINP coupled to DRAINN by 80 fF, because four drops a unit came within 0.25 um of the other row's at the axis. Two drops a unit, 1.3 um apart, brought it to 26 fF, and the Metal5 that the buses need for 10 mA raised it to 38 fF.
- A 2.5 um Metal4 bus carries only 5 mA and a 1.1 um Metal1 VSS rail only 1.1 mA. The buses gained Metal5 and the VSS rails TopMetal1.
- The balance bench read the last of the bias settling as imbalance, 0.1 to 0.3% with a sign that followed the window. It now averages two windows half a period apart.
- The kit's MIM PCell insets its top plate by an amount that depends on the size, which left a notch (TM1.a). The script measures the plates from the PCell.
- The kit's PCell library imports psutil, which a fresh environment lacks, so requirements.txt names it beside klayout.

## Range attenuator layout

The same script draws the attenuator into build/layout/range_attenuator.gds. The P half lies above the horizontal axis and the N half is its mirror, so the arm midpoints meet on the axis. From the left, each half holds its DRAINP or DRAINN riser, the drain arm switch over its resistors, a shared column with the midpoint holds, the divider, its footers and the RANGE inverter and buffer, and then the balun arm switch with the bypass drawn upside down above it and the series arm beside the bypass. The coupling, neutralising and tuning MIMs sit over the switches. Each capacitor that joins the two halves has its bottom plate on its own half's outer node. The gate resistors lie across the top of each half. The switch wells of each half are drawn on their outer nodes, OUTP or OUTN for the bypass and the balun arm, DRAINP or DRAINN for the drain arm.

![Range attenuator layout](range_attenuator_layout.png)

`signoff run signoff/range_attenuator.toml` gave zero DRC errors, an LVS match and an area of 11190 um² (229.30 by 48.80 um). Its own rows come from `benches/attenuator_ratio.sp`, which drives the extracted attenuator from the output stage's schematic into the bench balun: the ratio of the ranges read 19.16 to 20.53 dB over the five corners, against 19 to 21 dB, and the drains' balance in the low range -0.32 to -0.09%, against ±1% (`signoff sim signoff/range_attenuator.toml ratio` at the five corners). The planted fault draws the P series arm at half its width. LVS still matches, because the script reads the sizes from the patched netlist, and the balance row catches it.

Those figures came from Magic's netlist with every finger. The configuration now simulates the merged netlist from `make extract`, as signoff/jeweltx.toml does. `signoff run signoff/range_attenuator.toml -j 2` passed in 333 s of wall time, of which the rows took 153 s and the planted fault 179 s. The fault's build runs `make extract`, so the merged netlist follows the patched layout, and the balance row read 34.5 to 36.3% under the fault at all five corners. The same rows on Magic's netlist (`signoff sim signoff/range_attenuator.toml ratio -D merged= -j 2` at the five corners) took 24 minutes of wall time.

| Corner | Ratio, merged (dB) | Ratio, every finger (dB) | Low balance, merged (%) | Low balance, every finger (%) |
|---|---|---|---|---|
| tt | 20.03 | 19.94 | -0.141 | -0.144 |
| slow_cold | 19.46 | 19.24 | -0.320 | -0.322 |
| slow_hot | 19.42 | 19.16 | -0.231 | -0.233 |
| fast_cold | 20.33 | 20.44 | -0.084 | -0.088 |
| fast_hot | 20.47 | 20.53 | -0.099 | -0.109 |

The balance agrees within 0.01 points. The merged netlist reads the ratio up to 0.26 dB higher at the slow corners and 0.1 dB lower at the fast ones, and the cause of that difference has not been traced. Both sets hold 19 to 21 dB, with the slow_hot margin 0.42 dB on the merged netlist against 0.16 dB on the full one.

### Failures on the way

- The divider's lower resistor had its Via1 but no Metal2 over its upper head, so its foot was open and LVS saw a net of its own (M2.c1 at the same place). The Metal2 now runs from the head to the footer's strap.
- The first tuning MIM of 10.9 um was sized on the schematic and detuned the extracted tank, as the section above describes.

## Extracted netlists in the whole circuit

Magic extracts every finger as a transistor of its own, 594 in the output stage and 1078 in the attenuator against 80 and 12 devices in the schematics. A 10 ns transient of the whole circuit with the output stage unmerged took about 300 s at tt against about 70 s on the schematic, which does not fit the CI budget with five corners and twelve mismatch samples. `make extract` therefore runs `signoff extract` on each drawn block's own configuration and merges the fingers of each transistor that share all four nets, the model and the length with tools/merge_fingers.py, summing widths, finger counts and junction areas and dropping dummies whose terminals are all on one net. Every wiring capacitance is kept. signoff/jeweltx.toml simulates the merged netlists through the `extracted` key, which signoff matches against the schematic and against Magic's capacitance. In a scratch run of the high range at tt the merged output stage gave 1.706 dBm and -60.83 dBm of HD2 against 1.711 dBm and -60.74 dBm unmerged, in 74 s against about 300 s. The estimated wire loads inside the drawn blocks are gone from ip/jeweltx.sp. Those between blocks stay.

signoff/range_attenuator.toml simulates the merged attenuator too, through a [vars] entry named merged. With the `extracted` key set, `signoff extract` hands back that netlist and runs no Magic, so `make extract` calls it with `-D merged=`, which clears the key.

## Figure model

model/jeweltx.va is the figure model of the driver's antenna power, HD2 and HD3. `make model` compiles it with OpenVAF into build/model/jeweltx.osdi, which signoff/jeweltx.toml loads through [spice] osdi. benches/model.py takes its parameters from five block runs at the corner, run one after another through the corner's header and netlist, and writes them into the model's card:

| Deck | What it runs | Parameters |
|---|---|---|
| benches/model_bias.sp | operating points of cascode_bias and output_stage at codes 1, 2, 4, 8 and 15, parked groups' unit gates low, and steps of 60 mV and 25 K either side of the corner | the group currents, VCAS and its slopes, the top resistor's temperature coefficient |
| benches/model_load.sp | AC of hd3_trap with its lumped inductors, range_attenuator, balun and antenna in both ranges, with the wire loads and well junctions of ip/jeweltx.sp, the stage at code 15 with its unit gates low, drains sunk by 1 A in antiphase | antenna and drain impedance of each range at f0, rejection at 2f0 and 3f0 |
| benches/model_drive.sp | transient of lo_buffer, cascode_bias and output_stage at code 15, drains at VDD, 5 ps of skew at the LO pins | fundamental over DC, one half's HD2 with its phase and HD3, the delay and the difference of on-time of unit gates 0 |
| benches/model_drive.sp again | the same with each drain forced to VDD - Re{Zd I1 exp(jwt)} from the first run's phasor | in-phase output conductance of a half |
| benches/stage_balance.sp | transient of output_stage and cascode_bias at code 15 from ideal LO sources of 50 Ohm, 20 Ohm loads | amplitude of the N half over the P half |

The antenna power is P = |a Σ I_k Za / (1 + g Zd)|² / (2 · 50 Ohm), where g is the conductance at code 15 scaled by the code's share of the current. Supply and temperature scale every group current by (VDD - VCAS) / Rtop with the measured slopes of VCAS and Rtop. The model's HD2 adds to the carrier one half's second harmonic, the load's rejection at 2f0 and the halves' differences of delay, amplitude and on-time, as the section on harmonics derives. The delay, the difference of on-time and the phase of one half's second harmonic come from the first drive run, and the amplitude from the stage balance run. The mismatch records replace the delay, the amplitude and the on-time with each sample's. The HD3 output is the carrier plus one half's third harmonic over its fundamental, less the load's rejection at 3f0. The halves' third harmonics are in antiphase, as their fundamentals are, so they add as the carrier does, and skew and imbalance leave them alone to first order. HD3 keeps the carrier's load-line loss at f0, 0.40 dB at tt, although the trap holds the drains' swing at 3f0 near zero, so it reads low by about that much.

Each parameter of the five corners, from `make records-model` (model bench on the merged extraction of output_stage and range_attenuator with the schematic of lo_buffer and cascode_bias). This table and the agreement table below were run before the HD3 trap was placed, and the section on harmonics gives the runs with it:

| Parameter | tt | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| Group 0 current, one unit (mA) | 0.581 | 0.394 | 0.405 | 0.796 | 0.780 |
| VCAS (V) | 0.599 | 0.623 | 0.598 | 0.601 | 0.595 |
| Fundamental over DC | 0.623 | 0.633 | 0.614 | 0.626 | 0.614 |
| Drain impedance, high range (Ohm) | 73.9 - j10.5 | 70.1 - j20.7 | 68.7 - j23.3 | 73.9 + j5.2 | 74.3 + j2.5 |
| Output conductance of a half (mS) | 0.627 | 0.443 | 0.420 | 0.778 | 0.695 |
| Load-line loss, high range (dB) | 0.394 | 0.266 | 0.247 | 0.486 | 0.437 |
| One half's HD2 (dBc) | -18.8 | -11.7 | -13.0 | -24.2 | -26.3 |
| Rejection at 2f0, high range (dB) | 13.4 | 13.7 | 13.7 | 12.6 | 12.8 |

The sum of the four group currents equals the code 15 current within 0.02%, and the VCAS slope predicts the current at the supply steps within 2%. The model bench took 105 s at slow_cold and 111 s at fast_cold on one core (`signoff sim signoff/jeweltx.toml model --corner CORNER -j 1`).

### Agreement with the transistors

The `agree` bench runs the same extraction and the whole circuit at code 15 in both ranges (from `make records-model`, model against the extracted blocks):

| Corner | Model, high (dBm) | Transistors, high (dBm) | Error, high (dB) | Model, low (dBm) | Transistors, low (dBm) | Error, low (dB) |
|---|---|---|---|---|---|---|
| tt | 1.655 | 1.637 | +0.018 | -18.420 | -18.581 | +0.162 |
| slow_cold | -1.694 | -1.733 | +0.039 | -21.166 | -21.372 | +0.206 |
| slow_hot | -1.812 | -1.854 | +0.041 | -21.190 | -21.354 | +0.164 |
| fast_cold | 4.372 | 4.345 | +0.027 | -16.132 | -16.295 | +0.163 |
| fast_hot | 4.070 | 4.043 | +0.027 | -16.554 | -16.697 | +0.144 |

The model reads high in the low range by 0.14 to 0.21 dB at every corner. In the low range the series arms carry the stage's DC current, so the drains sit 0.09 to 0.16 V below VDD (tx prints drain_dc_low_v), while the operating points and the forced run hold them at VDD. The units' DC output conductance then costs the transistors about that much current. The error is inside the 0.5 dB of model_low, so the model leaves it out.

### Harmonics

The model bench prints the model's HD2 and HD3 at code 15 in the high range as model_hd2_dbm and model_hd3_dbm. It also prints model_differential_hd2_dbc, the model's HD2 at the drains before the load's rejection, beside differential_hd2_dbc, the difference of the two halves' second harmonics in the first drive run. The agree bench prints the whole circuit's HD2 and HD3 as transistor_hd2_dbm and transistor_hd3_dbm with hd2_error_db and hd3_error_db. No row reads them.

#### The HD2 relation

Each half sinks a train of current pulses. Write one half's second harmonic over its fundamental as c·e^(jφ), where φ is the phase of the second harmonic less twice the phase of the fundamental, so that a delay of the half leaves it alone. The model takes c as branch_hd2 and φ as branch_hd2_phase, both for the mean of the two halves in the first drive run.

The N half differs from the P half in three ways. It is delayed by δ, its amplitude is K = 1 + ε times the P half's, and it is on for ΔD less of the period. The delay and the amplitude give the imbalance relation of the thesis Low-Power and Small-Area RF Transceiver Front-End with Direct Antenna Interface, section 3.2.3, here as the exact phasor sum c·e^(jφ)·(1 − K·e^(−j2ωδ)). For a rectangular pulse of duty D, the second harmonic over the fundamental is cos(πD), whose slope at D = 1/2 is −π. Against the mean of the halves the P half is on ΔD/2 longer, which lowers its ratio by (π/2)·ΔD, and the N half's ratio rises by as much. So a difference of on-time adds a second harmonic in phase with the square of the fundamental, whereas a delay turns the half's own second harmonic. Over the differential fundamental, which is about twice one half's, the HD2 at the drains is

    HD2 = |c·e^(jφ)·(1 − K·e^(−j2ωδ)) − (π/2)·ΔD·(1 + K·e^(−j2ωδ))| / 2

and the model adds it to the carrier with the load's rejection at 2f0. For small differences it reads |c·e^(jφ)·(j2ωδ − ε) − π·ΔD| / 2. The delay's term then stands 90° − φ from the on-time's term, 76° to 84° at the corners below, so the two add nearly in power and cancel in part only where δ and ΔD have opposite signs. The imbalance's term lies along c·e^(jφ). The model divides the sum by c before its floored logarithm, so that the floor stays where it was (review D1), and it refuses an on-time difference beyond a quarter period and a phase beyond π.

The model bench takes δ as the mean of the rise and fall pairs' skews of unit gates 0, and ΔD from the two gates' duties, in the first drive run. It no longer takes the worse of the two pairs. Both gates are high for more than half the period at low levels, so each pair's skew moves with the level at which it is read: in the drive run at tt on the schematics the pairs read +2.00 and −1.64 ps at VDD/2 and +24.7 and −24.3 ps at a quarter of VDD. Over levels from a quarter to three quarters of VDD their mean stays within 0.178 to 0.184 ps and the duty difference within 0.325 to 0.333%. The phase of the N half's fundamental gives a delay of 0.175 ps in the same run. The part in which the two pairs differ is already in ΔD, so the worse pair would count it twice. The mismatch records take each buffer sample's delay as skew_ps and its difference of on-time as duty_difference_pct.

#### Model against the transistors

These figures come from `signoff sim signoff/jeweltx.toml model agree --corner tt,slow_cold,fast_cold --schematic -j 2`, which took 11 minutes. Every block is its schematic in that run, the trap's inductors lumped. The drawn hd3_trap does not match its schematic since trap_mid was held at VSS, and without `--schematic` signoff sim extracts that drawn trap without a word, so the run takes the schematics throughout. The parameters of the HD2 relation:

| Corner | Delay δ (ps) | Rise and fall pairs (ps) | On-time difference (ps) | Duty difference (%) | N over P, less 1 (%) | One half's HD2 (dBc) | Its phase φ (°) |
|---|---|---|---|---|---|---|---|
| tt | 0.180 | +2.00, −1.64 | 1.345 | 0.328 | −0.058 | −19.1 | 10.3 |
| slow_cold | 0.303 | +2.04, −1.43 | 1.944 | 0.474 | −0.125 | −12.0 | 13.7 |
| fast_cold | 0.155 | +0.85, −0.54 | 0.147 | 0.036 | −0.038 | −24.5 | 5.8 |

The harmonics at code 15 in the high range. The drive run's figure in dBm is its differential_hd2_dbc with the model's carrier and the load's rejection at 2f0. The model before the duty term ran on the same schematics from `signoff sim signoff/jeweltx.toml model --corner tt,slow_cold,fast_cold --schematic -j 2`, with the worse pair as its skew:

| Corner | Model at the drains (dBc) | Drive run at the drains (dBc) | Model HD2 (dBm) | Drive run (dBm) | Transistors HD2 (dBm) | Model before the duty term (dBm) | Model HD3 (dBm) | Transistors HD3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt | −45.7 | −46.9 | −58.0 | −59.2 | −59.2 | −61.6 | −50.2 | −49.2 |
| slow_cold | −42.3 | −44.7 | −58.4 | −60.8 | −59.8 | −58.2 | −50.5 | −49.3 |
| fast_cold | −64.7 | −69.6 | −73.2 | −78.1 | −80.1 | −70.8 | −50.6 | −50.7 |

The model's HD2 reads 1.2 dB over the transistors at tt, 1.3 dB over them at slow_cold and 6.8 dB over them at fast_cold, where HD2 lies 20 dB under the other two corners. Its HD3 reads within 1.2 dB, and the duty term leaves HD3 and the power as they were. The model's power minus the transistors' is +0.006, +0.049 and −0.016 dB in the high range and +0.196, +0.248 and +0.188 dB in the low range, inside the 0.5 dB of model_high and model_low.

Against the drive run, the relation reads 1.2, 2.4 and 4.9 dB high. The two halves' ratios in that run differ by 0.0090 at tt, 0.0117 at slow_cold and 0.00061 at fast_cold, read from its drive_still.raw with the windows of benches/harmonics.py, where rectangular currents with the gates' duty difference give π·ΔD = 0.0103, 0.0149 and 0.00113. The drain currents are not rectangles. A pulse whose edges each take t_e has cos(ω·t_e/2) of the rectangle's slope, which fits tt with edges of about 67 ps and slow_cold with about 87 ps. At fast_cold it would need edges slower than at tt, so a difference between the halves' ratios of about 5e-4 remains there that the gates' duty does not show. Its cause was not found. The drive run itself lies within 0.1 dB of the transistors at tt, 1.0 dB under them at slow_cold and 1.9 dB over them at fast_cold.

Before the trap's last change, the same benches with the merged extraction of output_stage and range_attenuator read the model's HD2, with the worse pair as its skew, at −68.8, −61.1 and −71.3 dBm against −54.1, −55.1 and −77.3 dBm from the transistors. The per-edge skew of that drive run matched the buffer bench (`signoff sim signoff/jeweltx.toml buffer --corner tt,slow_cold,fast_cold`), which takes 136 to 142 s a corner for its five runs, longer than the whole model bench:

| Corner | Drive run (ps) | Buffer bench, skew_edge_ps (ps) |
|---|---|---|
| tt | 0.470 | 0.469 |
| slow_cold | 0.758 | 0.760 |
| fast_cold | 0.488 | 0.488 |

The buffer bench was not run again for its skew_ps and duty_difference_pct, which the model bench now takes from the same circuit.

### Failures on the way

- The first operating-point deck held every unit gate high at every code, as the window bench does at code 15. A parked group's cascode gates sit at VDD, so its units conducted fully, and group 0 alone read 28.9 mA at tt. The deck now holds a parked group's unit gates low, as lo_buffer does.
- At the slow corners the first drive runs had not settled. VCAS starts from its operating point with the LO still, and then rises by 21 mV with a time constant of about 0.75 ns at slow_cold, so the fundamental moved 1.0% between two windows that began at 2 ns. The runs now settle for 3.3 ns, and the script refuses a run whose fundamental moves by more than 0.5% between its windows.
- ngspice's `ac lin 2` from f0 to 2f0 returned a single point. The load deck runs `ac lin 5` from f0 to 3f0, reads points 0, 2 and 4, and prints their frequencies, which the script checks.
- The stage balance deck includes ip/cascode_bias.sp, and the corner's netlist holds cascode_bias too. ngspice keeps the first of two subcircuits of one name without a word, so the model bench drops the deck's own include.
- The trap's shared node trap_mid in ip/hd3_trap.sp meets only the two MIM capacitors, so it has no path to DC and the matrix is singular at every operating point with the trap. ngspice's gmin and source stepping fail, and it falls back to a transient operating point. At tt the load deck still reads the same load as a copy with 1 TOhm from every node to ground, within 0.03%. At slow_cold the whole circuit's low range then stopped with timestep too small at an n-well junction of the attenuator, so the agree bench gave no figure there. In a copy of that run, 1 GOhm from trap_mid to VSS let the operating point converge by dynamic gmin stepping. ip/hd3_trap.sp now holds trap_mid at VSS through 20 kOhm, and the run above gave both ranges at every corner.
- The half-group fault first stopped `make extract`, because layout/draw.py looked up all 15 units by name. It now draws a dummy in an empty slot, and the fault reads a step of -4.78 dB from code 7 to 8 at tt (-4.77 to -4.81 dB over the corners) on the model bench of the patched copy.

## HD3 trap

The stage's drain current is nearly square, so its third harmonic sits about 10 dB under the carrier at the fast corners before the tank. The tank alone took HD3 at the antenna to -23.6 dBm at fast_cold, against the -41.2 dBm that the specification's stretch row asks for and the -45 dBm goal of the design. Two notches at 3f0 now sit between the stage's drains and the attenuator's drain inputs:

- A shunt trap of two legs, one from each drain to a shared node trap_mid. Each leg is a 0.8 nH inductor in series with a MIM, series resonant at 3f0. The MIMs' bottom plates sit on trap_mid, which moves only in common mode, and a 20 kOhm rppd holds trap_mid at VSS.
- A blocker in series with each side, a 0.22 nH inductor with a MIM across it, parallel resonant at 3f0.

The MIMs form the drawn block hd3_trap (ip/hd3_trap.sp). The inductors are lumped in ip/trap_inductors.sp, because the kit has no simulation model for its inductor PCells, and each carries a series and a parallel resistance for Q 10 at both f0 and 3f0 and its capacitance to the substrate split between its ends. tools/inductor_estimate.py draws the kit's inductor2 PCell for each, takes its inductance from the current-sheet expression for an octagonal spiral (Simple Accurate Expressions for Planar Spiral Inductances) and its capacitance to the substrate from the kit's Magic extraction rules for TopMetal2 and TopMetal1.

| Element | Value | Geometry of the estimate | Capacitance to the substrate | Reason |
|---|---|---|---|---|
| Trap leg inductor | 0.8 nH, Q 10 at f0 and 3f0 | 2 turns of 8 um, 93.9 um inside, 130.1 um outside | 83.2 fF | as large as the slow corners' rejection allows, because the trap's capacitance at f0 costs carrier |
| Trap MIM | 19.93 um square, 0.60 pF typical | | | resonates its leg at 3f0 with the bcs MIM, less half the inductor's substrate capacitance and 10 fF of feed |
| Blocker inductor | 0.22 nH, Q 10 at f0 and 3f0 | 1 turn of 10 um, 93.4 um inside, 113.4 um outside | 38.7 fF | under about 0.27 nH the blockers do not raise the differential HD2 (below) |
| Blocker MIM | 39.84 um square, 2.38 pF typical | | | resonates its blocker at 3f0 with the bcs MIM |
| Bleed | 20 kOhm rppd from trap_mid to VSS | | | gives trap_mid a DC level |
| Bench balun | primary halves 0.60 nH, secondary 0.82 nH, k 0.8, Q 10 | | | about 150 Ohm differential at the drains at f0 through the trap and blockers |

The notches are centred on the bcs MIM of the fast corners, which need the most rejection, and the slow corners take the detuning of the wcs MIM. The trap adds 9/8 of its capacitance to the tank at f0. That raised the loaded Q of the balun's tank, read from the antenna power per ampere of drain current at tt in a scratch AC deck, from 3.0 to 4.0, and with it the windings' loss. The balun is therefore tuned above the band at tt, so that the slow corners sit near their peak, and the unit current was raised by 3% (top resistor of cascode_bias from 7.9 um to 7.5 um of rppd), which the fast corners' lower carrier left room for under the on cascode's crest.

### Trial runs

Each trial ran the whole circuit at 2480 MHz in the high range and the low range at code 15, at slow_hot, slow_cold, fast_cold and fast_hot, in scratch copies of the tx deck outside signoff. The output stage and the attenuator were their merged extractions, the trap its schematic with lumped inductors, and for each network the balun's two inductances were chosen again in a scratch AC deck of the extracted stage, trap, attenuator and balun. The drains' common-mode impedance at 2f0 comes from that AC deck. The kept network's row comes from the `band` bench of signoff/records/records.toml at 2480 MHz on the extracted core with the drawn trap, after the bias change: `make records-band` for slow_hot and fast_cold, and `signoff sim signoff/records/records.toml band --corner slow_cold,fast_hot --at lo_frequency=2480000000.0` for the other two. Each cell gives slow_hot, slow_cold, fast_cold and fast_hot in that order.

| Trial | Network | Balun primary half, secondary (nH) | HD3 (dBm) | Carrier (dBm) | Range step (dB) | On cascode's peak (V) | HD2 (dBm) | Drains' common mode at 2f0, slow_cold and fast_cold (Ohm) |
|---|---|---|---|---|---|---|---|---|
| Without the trap | none | 0.88, 1.32 | -36.2, -36.5, -23.8, -24.6 | -2.07, -1.91, 4.43, 4.09 | 19.35, 19.52, 20.75, 20.83 | 0.99, 1.06, 1.49, 1.39 | -59.8, -59.9, -75.2, -64.5 | 8, 7 |
| Plan's network, today's tuning point | 2 x 1.0 nH trap, 0.5 nH blockers | 0.684, 1.216 | -51.2, -51.1, -52.6, -52.4 | -2.84, -2.66, 4.19, 3.83 | 18.48, 18.69, 19.92, 19.95 | 1.00, 1.07, 1.51, 1.41 | -55.3, -55.5, -76.1, -59.6 | 58, 45 |
| Plan's network, tuned above the band | 2 x 1.0 nH trap, 0.5 nH blockers | 0.617, 1.090 | -50.7, -50.7, -53.8, -53.9 | -2.38, -2.25, 3.74, 3.45 | 18.90, 19.07, 19.47, 19.56 | 1.02, 1.09, 1.49, 1.40 | -55.2, -55.4, -76.8, -59.2 | 59, 46 |
| Smaller blockers | 2 x 1.0 nH trap, 0.35 nH blockers | 0.626, 0.973 | -48.6, -48.8, -51.7, -51.9 | -2.37, -2.22, 3.70, 3.41 | 19.51, 19.68, 20.05, 20.16 | 1.02, 1.09, 1.49, 1.40 | -57.2, -57.4, -78.7, -61.8 | 38, 30 |
| Small blockers, larger trap MIM | 2 x 0.75 nH trap, 0.25 nH blockers | 0.59, 0.80 | -49.4, -49.6, -52.1, -52.3 | -2.72, -2.52, 3.42, 3.13 | 20.13, 20.33, 20.57, 20.68 | 1.01, 1.09, 1.50, 1.40 | -60.1, -60.3, -80.3, -64.0 | 26, 21 |
| Small blockers | 2 x 0.8 nH trap, 0.22 nH blockers | 0.59, 0.75 | -47.9, -48.2, -51.1, -51.7 | -2.56, -2.38, 3.23, 2.96 | 20.44, 20.62, 20.59, 20.73 | 1.02, 1.09, 1.50, 1.41 | -60.8, -61.0, -80.1, -64.6 | 23, 19 |
| Kept: the same with the drawn trap, wire loads, bleed and 3% more current | 2 x 0.8 nH trap, 0.22 nH blockers | 0.60, 0.82 | -47.0, -47.2, -49.7, -49.9 | -2.64, -2.41, 3.83, 3.51 | 20.05, 20.28, 20.74, 20.84 | 1.00, 1.08, 1.50, 1.41 | -60.4, -60.6, -80.3, -64.1 | 23, 19 |

The worst of the twelve mismatch samples at slow_cold (seed 2) ran in the same scratch decks at 2440 MHz for three of the networks: -43.31 dBm without the trap, -38.33 dBm with the plan's network tuned above the band and -40.94 dBm with 0.35 nH blockers. The kept network gives -44.08 dBm over the twelve samples (`signoff sim signoff/jeweltx.toml mc --corner slow_cold`, extracted core).

The plan's network met HD3 by 6 to 8 dB but failed the mismatch row by 5 dB, and at today's tuning point it also took the slow corners' carrier to -2.84 dBm and the range step to 18.48 dB. Smaller blockers were the fix for HD2, and they cost rejection at 3f0, since a blocker's impedance at 3f0 grows with its inductance. The 0.8 nH legs keep 2 dB more carrier at the slow corners than 0.75 nH legs, at about 1.4 dB of HD3. The kept network meets -45 dBm at every corner and band edge that was run. The tightest point is tt at 2480 MHz, -45.94 dBm, and slow_hot at 2480 MHz reads -46.95 dBm, where the wcs MIM has moved both notches furthest below 3f0 (`make records-band`).

### Failures on the way

- The plan's 0.5 nH blockers raised the differential HD2 at the antenna by 5 dB, and the worst mismatch sample went from -43.31 to -38.33 dBm. The cause is not the common mode at the drains that the plan's review feared. At 2f0 the trap is capacitive, about -77 Ohm differential for 2 nH, and the blockers are inductive, 1.8 times their reactance, so the blockers and the tank's capacitance resonate against the trap near 2f0. The load then takes 1.5 times the stage's differential current at 2f0 instead of all of it once. With no skew at the LO pins the same network gave -78.7 dBm, so the extra HD2 is the halves' skew and duty difference, amplified. The blockers' reactance at 2f0 must stay under the tank's, which puts them at about 0.27 nH or less.
- The trap's capacitance at f0 cost the slow corners 0.6 to 0.9 dB of carrier in every trial, three times the plan's lumped estimate. Most of that is the balun's windings at the higher loaded Q, not the trap's inductors. In the AC deck at slow_hot and 2480 MHz, with 0.75 nH legs and 0.25 nH blockers, the efficiency from drain current to antenna fell by 0.94 dB, by 0.80 dB with lossless trap inductors, and by 0.79 dB for the balun chosen for that network with no trap at all. Tuning the balun above the band and 3% more unit current brought slow_hot back to -2.49 dBm at 2440 MHz. Removing the attenuator's 0.15 pF tuning MIM as well would gain about 0.1 dB more (AC deck), which was not worth redrawing the attenuator.
- trap_mid meets only the two MIMs, so the first netlist had no DC path there. Every operating point with the trap was singular, ngspice fell back to a transient operating point, and at slow_cold the whole circuit's low range stopped with timestep too small. A 20 kOhm rppd to VSS, drawn on the axis of the halves, holds it.
- The trial of the plan's network at today's tuning point read the attenuator's switch peaks across the stage's drains, because benches/peaks.sp still named the drains as the attenuator's terminals. The switches now sit behind the blockers on the link nets, which the peak functions and tx read. That trial's switch figures are left out of the table.
- The planted fault, both trap MIMs at 0.7 of their area, cannot be caught by a bound on the rejection at 3f0 itself. The notches are centred on the bcs MIM, so the corners alone spread that rejection from 13.8 dB (slow) to 26.9 dB (fast), and the faulted trap, whose notch moves up 17%, reads 15.7 to 16.9 dB, inside that spread. The row of signoff/hd3_trap.toml therefore bounds the depth of the notches, the deepest rejection between 2.5 f0 and 3.5 f0 less the loss at f0. That reads 26.9 to 27.3 dB with the notches aligned and 17.4 to 17.8 dB under the fault, against at least 24 dB. The bench still prints the rejection at 3f0.

## Crossed corners

Each block's shortest bench ran once where the specification's ranges cross, with `make crossed` (signoff/crossed/crossings.toml), on the schematic of every block. The crossings are the kit's sf and fs corners at -40 °C and 1.08 V and at 85 °C and 1.32 V, ff at 85 °C and 1.08 V, ss at -40 °C and 1.32 V, ss at -40 °C and 1.08 V with the resistors and capacitors at bcs, and ff at 85 °C and 1.32 V with them at wcs. The attenuator benches include the well junctions.

The first table comes from the run with 3% more unit current and the LO buffer resized for HD2 under mismatch (`signoff sim signoff/crossed/crossings.toml window buffer attenuator ratio balance` at the eight crossings with `-j 3`, the command of `make crossed` on three cores).

| Crossing | Unit current (uA) | VCAS (V) | Knee (V) | Half balance (%) | Buffer power (mW) | Per-edge skew (ps) | Duty of P (%) | Gate rise (ps) |
|---|---|---|---|---|---|---|---|---|
| sf_cold_low | 461 | 0.619 | 0.563 | 0.09 | 3.76 | 2.00 | 50.40 | 37.3 |
| fs_cold_low | 503 | 0.573 | 0.562 | 0.09 | 3.78 | 1.35 | 50.35 | 45.6 |
| sf_hot_high | 680 | 0.647 | 0.652 | 0.04 | 5.86 | 3.27 | 50.65 | 31.6 |
| fs_hot_high | 720 | 0.602 | 0.645 | 0.04 | 5.89 | 1.89 | 50.43 | 37.0 |
| ff_hot_low | 542 | 0.538 | 0.533 | 0.04 | 3.98 | 1.42 | 50.19 | 37.8 |
| ss_cold_high | 656 | 0.676 | 0.688 | 0.07 | 5.62 | 3.76 | 50.93 | 33.4 |
| ss_passives_fast | 454 | 0.648 | 0.553 | 0.10 | 3.56 | 2.60 | 50.66 | 47.5 |
| ff_passives_slow | 712 | 0.572 | 0.649 | 0.03 | 6.19 | 1.49 | 50.17 | 29.8 |

The attenuator at the same crossings, from `attenuator` and `ratio` in the run before the HD3 trap. The later run's attenuator figures were not read into this table. Its high-range loss reads 1.37 dB at ss_cold_high against 0.43 dB here, and that change was not analysed. The loss reads 0.35 to 0.46 dB here against 0.19 to 0.21 dB on the extracted layout at the five corners, because the 7.0 um tuning MIM was sized together with the extraction's wiring capacitance, which the schematic lacks.

| Crossing | Ratio (dB) | Low balance (%) | High-range loss (dB) | On overdrive (V) | Off margin (V) | Switch peak (V) |
|---|---|---|---|---|---|---|
| sf_cold_low | 19.73 | -0.21 | 0.39 | 0.511 | 0.374 | 1.086 |
| fs_cold_low | 19.50 | -0.29 | 0.39 | 0.434 | 0.436 | 1.089 |
| sf_hot_high | 19.95 | -0.14 | 0.39 | 0.781 | 0.256 | 1.328 |
| fs_hot_high | 19.79 | -0.14 | 0.38 | 0.699 | 0.323 | 1.331 |
| ff_hot_low | 19.92 | -0.18 | 0.35 | 0.616 | 0.236 | 1.087 |
| ss_cold_high | 19.67 | -0.18 | 0.43 | 0.594 | 0.455 | 1.329 |
| ss_passives_fast | 19.43 | -0.30 | 0.46 | 0.428 | 0.474 | 1.088 |
| ff_passives_slow | 19.94 | -0.15 | -0.13 | 0.783 | 0.216 | 1.327 |

The buffer's skew drifts furthest at ss_cold_high, sf_hot_high and ss_passives_fast, so `tx` ran there too, with `signoff sim signoff/crossed/crossings.toml tx --corner ss_cold_high,sf_hot_high,ss_passives_fast -j 3`, on the schematic of every block with the trap's lumped inductors, after the LO buffer was resized:

| Crossing | Antenna power (dBm) | HD2 (dBm) | HD3 (dBm) | Supply (mW) | On unit peak (V) | Parked unit peak (V) | Off shunt margin (V) |
|---|---|---|---|---|---|---|---|
| ss_cold_high | 1.16 | -59.1 | -47.6 | 18.95 | 1.412 | 1.256 | 0.408 |
| sf_hot_high | 1.42 | -72.0 | -47.4 | 19.93 | 1.373 | 1.125 | 0.194 |
| ss_passives_fast | -2.72 | -59.5 | -60.7 | 10.76 | 1.148 | 1.046 | 0.428 |

No block stopped working at a crossing and no row of the project's configurations was missed there, so no crossing became a row. The buffer's per-edge skew without mismatch drifts to 3.76 ps at ss_cold_high, over the 1.0 ps budget, and HD2 there is -59.1 dBm against the -45 dBm limit. At ss_passives_fast, where the slow transistors meet the fast passives, the carrier reads -2.72 dBm, inside the -3 dBm limit and 0.22 dB under the -2.5 dBm budget of the slow corners. Figures that only drift are recorded here and are not rows.

## Antenna mismatch

A real antenna does not present 50 Ohm, and a load above 50 Ohm raises the drain swing. `make loadpull` runs benches/load_pull.sp on the extracted core at fast_cold and tt and writes every figure to doc/records/load_pull.csv. Both corners took 23 minutes of wall time on two cores. The bench holds the high range at code 15 and sets the antenna load at 2.44 GHz with the plain elements of the antenna model in benches/stimulus.sp. A positive reactance is an inductor in series with the resistor and a negative one a capacitor across it, so the harmonics see those networks and not the same impedance again. Each run reads the device peaks of `tx` over the settled last 7 ns, and benches/harmonics.py reads the power delivered into the load's resistance.

The four phases of VSWR 2:1 gave these figures before the HD3 trap (`make loadpull`, extracted core). The carrier is the power delivered into the antenna. The subsection below gives the run with the trap, which doc/records/load_pull.csv now holds.

| Antenna | Corner | Carrier (dBm) | HD2 (dBm) | Drain crest (V) | On cascode (V) | LO transistor (V) | Switch gate (V) | Switch drain-source (V) |
|---|---|---|---|---|---|---|---|---|
| 50 Ohm | fast_cold | 4.35 | -75.5 | 1.821 | 1.491 | 1.371 | 1.324 | 1.030 |
| 100 Ohm | fast_cold | 5.50 | -78.9 | 2.109 | **1.763** | 1.371 | 1.328 | 1.328 |
| 40+j30 Ohm (40 Ohm, 1.957 nH in series) | fast_cold | 3.15 | -80.3 | 1.863 | 1.553 | 1.371 | 1.325 | 1.059 |
| 25 Ohm | fast_cold | 2.35 | -73.1 | 1.616 | 1.305 | 1.371 | 1.324 | 0.824 |
| 40-j30 Ohm (62.5 Ohm across 0.783 pF) | fast_cold | 4.25 | -73.7 | 1.824 | 1.470 | 1.371 | 1.325 | 1.028 |
| 50 Ohm | tt | 1.64 | -58.3 | 1.569 | 1.236 | 1.250 | 1.205 | 0.836 |
| 100 Ohm | tt | 2.79 | -61.1 | 1.779 | 1.426 | 1.250 | 1.208 | 1.051 |
| 40+j30 Ohm | tt | 1.21 | -62.1 | 1.613 | 1.304 | 1.250 | 1.207 | 0.894 |
| 25 Ohm | tt | -0.32 | -55.8 | 1.421 | 1.100 | 1.249 | 1.206 | 0.689 |
| 40-j30 Ohm | tt | 0.77 | -58.6 | 1.530 | 1.266 | 1.249 | 1.206 | 0.807 |

The on cascode's drain-source voltage is the highest peak at 100 Ohm and at both reactive phases, and the LO transistor's at 25 Ohm, where the drains swing less. Only the 100 Ohm phase at fast_cold breaks the 1.65 V limit of the process specification (section 2.1). The 50 Ohm runs repeat the `tx` figures of the same corners.

The bench then bisects the VSWR six times along the worst phase, between 1 and 2 where that phase breaks the limit at 2:1 and between 2 and 4 where it holds, and runs the other three phases at the VSWR found.

| Corner | Worst phase | Largest VSWR that holds | Peak there (V) | Other three phases there (V) |
|---|---|---|---|---|
| fast_cold | 100 Ohm side, resistive | 1.52:1 (75.8 Ohm) | 1.647 | 1.527 at most |
| tt | 100 Ohm side, resistive | at least 3.97:1, the top of the search | 1.630 | 1.379 at most |

At fast_cold the next step up, 1.53:1, reads 1.651 V. Every device therefore holds 1.65 V up to a VSWR of 1.5:1 at each of the four phases at fast_cold, the corner with the highest peaks at 50 Ohm, and up to at least 3.97:1 at tt. fast_hot (1.394 V at 50 Ohm) and the slow corners were not run. A cascode gate level that splits the crest between the cascode and the LO transistor would raise the fast_cold figure, at a cost at the slow corners that has not been measured.

### With the HD3 trap

The same target on the circuit with the trap, the drawn trap extracted, 3% more unit current and the LO buffer resized for HD2 under mismatch, took 27 minutes of wall time on two cores while other record targets shared the machine (`make loadpull`, extracted core).

| Antenna | Corner | Carrier (dBm) | HD2 (dBm) | HD3 (dBm) | Drain crest (V) | Largest device voltage (V) |
|---|---|---|---|---|---|---|
| 50 Ohm | fast_cold | 3.44 | -68.3 | -51.7 | 1.801 | 1.488 |
| 100 Ohm | fast_cold | 3.15 | -69.7 | -57.8 | 1.992 | 1.679 |
| 40+j30 Ohm | fast_cold | 1.42 | -70.1 | -58.5 | 1.799 | 1.502 |
| 25 Ohm | fast_cold | 2.41 | -66.2 | -48.4 | 1.641 | 1.378 |
| 40-j30 Ohm | fast_cold | 4.70 | -67.5 | -48.7 | 1.943 | 1.594 |
| 50 Ohm | tt | 1.08 | -62.2 | -48.2 | 1.589 | 1.256 |
| 100 Ohm | tt | 1.29 | -62.4 | -49.3 | 1.745 | 1.403 |
| 40+j30 Ohm | tt | -0.26 | -66.8 | -55.8 | 1.561 | 1.257 |
| 25 Ohm | tt | -0.20 | -60.1 | -46.5 | 1.451 | 1.256 |
| 40-j30 Ohm | tt | 1.41 | -62.2 | -47.5 | 1.632 | 1.280 |

The bisection along the 100 Ohm side gives 1.78:1 at fast_cold (1.649 V there, the other three phases 1.571 V at most) and at least 3.97:1 at tt, against 1.5:1 and 3.97:1 before the trap. The drain crest at 2:1 on the 100 Ohm side fell from 2.109 to 1.992 V at fast_cold, with a lower carrier into that antenna, 3.15 against 5.50 dBm. The cause of the smaller rise was not analysed. HD3 stays at -46.5 dBm or less over the four phases at both corners. Against the run before the buffer was resized, the carriers moved by 0.01 dB at most and the device peaks by 7 mV at most, and HD2 with a matched antenna rose from -79.2 to -68.3 dBm at fast_cold and fell from -59.1 to -62.2 dBm at tt, as in `tx`.

## Switching EN and RANGE

`make switching` runs benches/switching.sp on the extracted core at fast_cold and slow_hot and writes every figure to doc/records/switching.csv. One run holds code 15 and starts with EN low in the high range. EN rises at 3 ns, RANGE falls at 28 ns and rises at 128 ns, and EN falls at 228 ns. The run ends at 243 ns after about 256,000 time steps, and both corners took 37 minutes of wall time on two cores. The times below count from each pin's mid-swing.

benches/settling.py reads the antenna voltage in windows that slide by an eighth of an LO period. The carrier comes from one LO period. HD2 comes from eight periods with a Hann taper, because a rectangular window reads the carrier's own change as second harmonic. A segment's final level comes from the two windows of eight periods at its end, read by benches/harmonics.py as in `tx`, so a segment that has not settled to 0.05 dB gives no figure. The carrier time runs until the carrier stays within 0.2 dB of that level, or after EN falls until it stays 40 dB under its level before the change. The HD2 time runs until HD2 stays under -45 dBm and is zero where HD2 never rose above. The device peaks are the largest of the on unit's and the attenuator switches' figures of `tx` from each change to the next.

The table comes from the run with the HD3 trap, the drawn trap extracted, 3% more unit current and the LO buffer resized for HD2 under mismatch. Both corners took 43 minutes of wall time on two cores while other record targets shared the machine. The run before the trap gave times within 2.2 ns of these, and the run before the buffer was resized gave times within 0.11 ns.

| Change | Corner | Carrier time (ns) | HD2 time (ns) | HD2 peak (dBm) | Final carrier (dBm) | On unit peak (V) | Switch peak (V) |
|---|---|---|---|---|---|---|---|
| EN rises | fast_cold | 2.46 | 0 | -56.8 | 3.45 | 1.489 | 1.331 |
| EN rises | slow_hot | 4.82 | 0 | -61.1 | -2.47 | 1.160 | 1.090 |
| RANGE falls | fast_cold | 30.74 | 0 | -65.5 | -16.88 | 1.487 | 1.322 |
| RANGE falls | slow_hot | 55.64 | 0 | -62.1 | -22.56 | 1.131 | 1.086 |
| RANGE rises | fast_cold | 36.68 | 0 | -67.0 | 3.44 | 1.488 | 1.323 |
| RANGE rises | slow_hot | 39.76 | 0 | -62.1 | -2.47 | 1.131 | 1.085 |
| EN falls, 40 dB down | fast_cold | 2.36 | 0 | -54.8 | keyed off | 1.476 | 1.323 |
| EN falls, 40 dB down | slow_hot | 2.67 | 0 | -48.2 | keyed off | 1.119 | 1.086 |

At these two corners, allow 60 ns after a change of RANGE and 5 ns after EN rises. These times replace the earlier estimates from the switch gates' time constants. HD2 stays under the -45 dBm limit through every change. The highest reading, -48.2 dBm at slow_hot in the 2 ns after EN falls (-46.1 dBm before the buffer was resized and -45.5 dBm before the trap), is the driver's own output and not the window's. In a scratch script on the run before the trap, the measured carrier alone, rebuilt as a pure tone and read the same way, gave -63.6 dBm there. Its cause was not traced. No device exceeds 1.489 V at fast_cold or 1.160 V at slow_hot in any change, and only the EN rise at slow_hot lifts the on unit 29 mV over its settled peak. The carrier passes through every level between the ranges for up to 56 ns, so the datasheet advises changing RANGE with EN low. This record does not cover a RANGE change with EN low followed by EN rising.

The same scratch script read the runs with a rectangular window of one LO period. It gave HD2 up to -32.0 dBm, and over -45 dBm for 7.4 ns, while RANGE falls at fast_cold, and over -45 dBm for 1.5 to 2.7 ns after each change of EN, as the carrier's own change leaks into the second harmonic. The Hann window over eight periods reads the rebuilt pure carrier at -73.2 dBm there.

### Failures on the way

- The first switching run at slow_hot was stopped by the kernel at 23.8 GB while it read the device peaks. ngspice evaluates a function over the current vectors as it defines it. In a scratch deck of 60,000 time points the definitions alone took 4 GB, and a call that nests every group of devices 2.5 GB, against 256,000 points in the run. The benches now define the peak functions after a run of two steps and read each group of devices in a command of its own, which held 592 MB in a scratch deck of 243,000 points.
- A reset drops the save list, so a run after a reset saved every node of the circuit. The load-pull and switching benches give the list again after each reset.

## Earlier failures

### Cascode gates settled in 4 ns

The first tx run at tt never settled. The cascode gate node of each group was fed from VCAS through a single PMOS whose n-well sat at VDD, barely on at 0.6 V, about 4 kOhm against 0.9 pF. The switch became a pass gate, and its PMOS's n-well is now tied to its own cascode gate node. The gate nodes settle within 1 ns after a code step (code_step).

### Later runs of the tx bench kept the state of the first

The tx bench runs several transients in one deck. In its first form each further run started from the state of the run before. The pins are now set by parameters, and each further run changes them with `alterparam` and starts after a `reset`, so every run begins at its own operating point.

### Attenuator switch gates settled in 14 ns

The first attenuator fed its switch gates through 20 kOhm against about 0.7 pF, so the gates carried their start-up offset into the measured windows. They went to 1 kOhm for settling, which cost loss, and came back to 8 to 20 kOhm once each gate held its level from the operating point.

### The fast_hot run drifted for 10 ns

The switch gates rectify part of the RF swing. The current returned through a RANGE inverter and buffer of 1u/0.5u, which settled in about 25 ns. The inverter and buffer are now 12u/6u.

### The slow corners delivered less current in the transient than in the DC window

At slow_cold the unit gates of the first circuit rose in about 80 ps and peaked at 1.03 V, so the LO transistors conducted fully for a smaller part of each half period than the replica, whose LO gate was held at VDD, assumed. The whole circuit spread 8.7 dB against 6.2 dB in DC (tx and window, schematic). The gated unit drivers now square the edges at slow_cold, and the replicas are switched by drivers of the same kind as the units.
