Jeweltx design review
=====================

The plan of Jeweltx was reviewed before design work by working concrete
cases through it at the worst corner. This table keeps each finding with
its failing case, its severity, the fix or the reason for none, and the
run that now covers it. Findings R1 to R9 come from the review of the
plan. S1 and T1 to T3 come from the second review, after the first
circuit, and C1 asks for the crossed corners. A1 to A7 are changes
made after the reviews. V1, M1 and D1 to D5 come from the third
review, of the drawn core at its corners and of the model plan. H1 to
H5 and Q1 come from the fourth review, of the HD3 trap plan and of the
model's HD2. Each run named below is a bench of
``signoff/jeweltx.toml``, which simulates the merged extraction of
output_stage and range_attenuator, Magic's extraction of hd3_trap with
the lumped inductors of ip/trap_inductors.sp, and the schematic of
lo_buffer and cascode_bias.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 33 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With VCAS a fixed fraction of VDD the unit current spreads 9 to
       16 dB over the five corners, so no load holds -3 dBm at slow_hot
       without overdriving fast_cold.
     - Blocks pout_high
     - VCAS comes from an rppd divider into two replica unit cells whose
       LO transistors are switched by the unit-gate drive. The whole
       circuit spreads 6.20 dB from slow_hot to fast_cold against
       the 6.5 dB budget. The load of 150 Ohm was chosen from the window
       table (doc/design_notes.md).
     - ``window`` at five corners, ``tx`` at five corners
   * - R2
     - A matched 20 dB pi drops about 1.9 V of DC in its series arms and
       starves the stage in the low range.
     - Blocks range_step and the low-range steps
     - Current-division pi whose series arms carry the stage current at
       under 0.2 V of drop.
     - ``tx`` prints drain_dc_high_v, drain_dc_low_v and
       series_drop_low_v, ``attenuator`` prints the arm drop
   * - R3
     - Attenuator switches on the swinging drain nodes conduct when off
       and see VDD plus the swing across the oxide when on.
     - Risks steps, hd3 and pout at the slow corners
     - Every switch gate is fed through rppd so that it follows the RF
       swing. The shunt gates are also coupled to their outer node, and
       the two bypass gates to each other, which holds each bypass gate
       at its channel's swing. The shunt switches sit at the outer ends
       of their arms (A1) in wells on their outer nodes, and the arm
       midpoints are held at 0.6 VDD in the high range (T1). The off
       margin at fast_hot is 0.144 V against the 0.1 V budget.
     - ``attenuator`` prints the on overdrive, the off margin and the
       switch peaks
   * - R4
     - A disabled cascode with its gate at VSS sees about 1.79 V gate to
       drain at 1.32 V and code 14.
     - Device reliability
     - Parked groups are held off at both ends (S1): their unit gates
       stay low and their cascode gates go to VDD. VOFF is gone. The
       parked unit's devices peak at 1.158 V at worst.
     - ``tx`` prints parked_peak_v at code 14, held by the row
       parked_voltage
   * - R5
     - With EN low both chains of the LO buffer park at the same level
       and every cross-coupled inverter fights a chain stage.
     - Power-down saves nothing
     - The cross-coupled inverters take their supply through an EN
       header.
     - ``tx`` prints off_supply_ua, ``buffer`` prints buffer_off_ua
   * - R6
     - HD2 budgeted at typical power misses -45 dBm at fast_cold, where
       the carrier is several dB higher, and a balun at its best
       efficiency rejects only 10 dB at 2f0.
     - Risks hd2_high at the fast corners
     - HD2 budgeted in dBc at the fastest corner's power, residual skew
       at most 1.0 ps, balun set for a loaded Q of 3 (13.2 dB rejection
       of the differential second harmonic at 150 Ohm). The skew budget
       is held edge by edge, because the mean of the two edge pairs
       hides a difference of duty between the halves.
     - ``buffer`` prints skew_edge_ps and duty_difference_pct with 5 ps
       at the pins, ``tx`` and ``mc`` give hd2_high_dbm
   * - R7
     - A compression parameter taken from output_stage alone lets the
       model show a 0.4 dB last step where the transistors give 0.1 dB.
     - Risks steps_high and steps_low
     - The model's output conductance comes from a transient of the
       stage whose drains are forced as the extracted attenuator and
       balun swing them (D2), and its load-line loss at code 15 is
       printed. The agreement at code 15 is the evidence (D5). The
       model's last step reads 0.568 to 0.583 dB in the high range
       against the transistors' 0.570 to 0.588 dB from ``tx``.
     - ``agree`` and ``model`` at five corners, held by model_high,
       model_low, steps_high and steps_low
   * - R8
     - About 110 whole-circuit runs of 110 to 195 s do not fit CI on two
       cores.
     - Blocks CI
     - Every run starts from its operating point. Twelve mismatch
       samples. The wall time of a whole CI run is recorded in the
       README.
     - ``.ci/run``
   * - R9
     - A single inverter supplied from VCAS turns a group off when its
       CODE bit is high, and the EN header as written holds VCAS at VSS
       with EN high.
     - No carrier
     - A high CODE bit, EN or RANGE turns its function on. Each group
       has a VDD inverter for the complement and a pass gate to VCAS
       driven by CODE.
     - ``tx`` meets function_typical
   * - S1
     - At fast_cold and code 14 the LO transistor of a parked unit still
       switched and held the node under its cascode near 0 V, while the
       cascode gate sat at VOFF. The parked cascode reached 1.759 V drain
       to source (tx, schematic), and this bound left a window of about
       3 dB against a spread of 8.3 dB.
     - Device stress at every fast corner, and it blocked pout_high at
       the slow corners
     - A parked group is held off at both ends. lo_buffer gates each
       group's unit drivers with a header on CODE<k>, identically in
       both halves, and a clamp holds each parked unit gate low. The
       group's cascode gates go to VDD. VOFF is removed. The parked
       cascode and its LO transistor now peak at 1.158 V at worst
       over the five corners.
     - ``tx`` at code 14 prints parked_peak_v, held by the row
       parked_voltage
   * - T1
     - With the midpoints at VDD an off shunt PMOS's gate follows its
       outer node, so at the fast_hot trough its \|Vgs\| grows with the
       swing. The first circuit gave a margin of 0.05 V at fast_hot (tx, schematic).
     - Off-switch budget at fast_hot, and it bounds the window
     - The off margin is a ceiling of the window. In the high range the
       midpoints are held at 0.6 VDD from an rppd divider with footers
       on EN and on the buffered RANGE, 0.4 mW with EN high and none
       with EN low. The margin is read against a \|Vth\| lowered by the
       forward body bias of a well on the outer node. It is 0.144 V
       at fast_hot.
     - ``tx`` prints shunt_off_margin_v, held by the row
       shunt_off_margin; ``attenuator`` prints each switch's margin
   * - T2
     - A parked cascode gate at VDD forward-biased the pass gate's PMOS,
       whose n-well sat at VCAS. With EN low the supply drew 192 uA at
       tt and code 14 (tx, schematic).
     - EN-low budget, 10 to 18 times over
     - Each pass PMOS's n-well is tied to its own cascode gate node. With
       EN low the supply draws 4.14 uA at tt, worst of codes 0, 14
       and 15. After a step from code 7 to 8, VCAS recovers with a time
       constant of at most 0.71 ns and the cascode gates of group 3
       with at most 0.60 ns.
     - ``tx`` prints off_supply_ua, held by off_current; ``code_step``
       prints vcas_tau_ns and gate_tau_ns, held by vcas_settling and
       gate_settling
   * - T3
     - A NOR in each unit driver took the buffer from 2.92 to 3.34 mW at
       tt and slowed the unit gate rise at slow_cold (buffer,
       schematic).
     - Buffer power, or the slow-corner edge that the spread needs
     - A static PMOS header on each group's drivers, 24u a unit, and a
       0.3u NMOS clamp on each unit gate, so that the drivers stay
       inverters. The buffer then took 4.46 mW at tt against its 4.5 mW
       budget, and the unit gates rose in 48 ps at slow_cold.
     - ``buffer`` prints buffer_mw, gate_rise_ps and skew_edge_ps
   * - C1
     - Crossed corners had not been run.
     - Unknown until run
     - Each block's shortest bench ran once at eight crossings with
       ``make crossed``. No block stopped working and no row of the
       project's configurations was missed, so no crossing became a
       row. The table is in doc/design_notes.md.
     - ``make crossed``, run by hand outside CI
   * - A1
     - Change after the review: in the high range each off shunt stack at
       the midpoint of its bridged arm drew its capacitive current
       through the arm halves, and the attenuator lost 1.61 dB at tt
       against its 0.3 dB budget.
     - Costs output power at every corner
     - The two switches of each shunt arm now sit at its outer ends, on
       DRAINP/N and OUTP/N, with the arm resistors between them around a
       midpoint held at VDD through 1 kOhm. An off switch then loads the
       node as a plain capacitance that the tuning absorbs. The switches
       now see the drain swing directly, so their peaks and off margins
       were run again at five corners. With the pi weighted towards the
       balun arm, the wells on the outer nodes and neutralising MIMs on
       the arm nodes (A4), the loss is 0.21 dB at tt on the extracted
       layout, inside the 0.3 dB budget.
     - ``attenuator`` prints high_range_loss_db and the switch margins,
       ``tx`` prints switch_high_gate_max_v and switch_high_vds_max_v
   * - A2
     - Change after the review: 15 cross-coupled pairs a half on the unit
       gates took 3.26 mW or more at tt against the 3 mW budget of the
       buffer.
     - Budget of the LO buffer
     - The unit drivers carry no pair. The pair on the third stage holds
       the edge that every unit driver sees.
     - ``buffer`` prints buffer_mw and skew_edge_ps
   * - A3
     - Change after the reviews: the replica's LO gate was held at VDD,
       so it set a current that the units, whose gates rose slowly at
       the slow corners, did not reach.
     - Spread of output power
     - Two full-size replica unit cells, one switched by each LO phase
       from a driver of the same kind as the units. Its own review found
       that code_step read the LO ripple on VCAS (it now averages each
       LO period), that the window bench held both replicas on (it now
       holds one), and that the replica gate lacked the 2 fF that a
       drawn unit gate carries (the wire estimate is now 6 fF).
     - ``tx`` at five corners, ``code_step``, ``window``
   * - A4
     - Change after the reviews: the attenuator's bypass and switch
       wells, its pi weighting, neutralising MIMs and the midpoint
       divider. Its own review found that the off margin ignored the
       forward body bias of a well on the outer node, and that the
       margins hold only after the gates settle, 20 to 70 ns after a
       change of RANGE or EN.
     - Loss, off margin and settling
     - tx reads the margin against a PMOS whose body is 0.35 V below its
       source, and the tap sits at 0.6 VDD. The settling after RANGE and
       EN is written in the README.
     - ``tx`` and ``attenuator``
   * - A5
     - Change after the layout: Magic extracts no capacitance from an
       n-well to the substrate, and the switch wells on OUTP and OUTN
       cover 2140 um² each. With that junction added the tank peaked
       low, the loss rose to 1.29 dB at tt and the ratio fell to
       17.90 dB at slow_hot.
     - Ratio and loss
     - The kit's ddnwpsub diodes, sized from the drawn wells in
       ip/well_junctions.sp, stand at the top level and in the
       attenuator benches, and the tuning MIM
       is 7.0 um a half instead of 10.9 um. signoff/pending carries the
       missing extraction as a 'tool:' row.
     - ``tx``, ``attenuator`` and ``ratio`` in
       signoff/range_attenuator.toml
   * - A6
     - Change after the reviews: with LON 5 ps early the worst mismatch
       sample read -41.73 dBm from the halves' difference of on-time.
     - Mismatch row
     - Larger NAND and second stage, weaker later pairs: -45.93 dBm.
     - ``mc``, both skew signs
   * - A7
     - The documents said no filter was needed. The fifth reads
       -34.54 dBm at fast_cold, HD3 -40.81 dBm at ss, 1.32 V, -40 °C.
     - Documents only
     - Claims narrowed to the five corners, the merge's form stated.
     - ``tx`` of records-codes
   * - V1
     - With the antenna at VSWR 2:1 on the 100 Ohm side at fast_cold,
       code 15, the drain crest reaches 2.11 V and the on cascode's
       \|Vds\| 1.763 V, over the 1.65 V of the process specification.
     - Device stress under a real antenna; no row of the specification
     - No design change. The load-pull record runs the four phases of
       VSWR 2:1 at fast_cold and tt and bisects the VSWR along the
       worst phase. Every device holds 1.65 V up to 1.5:1 at fast_cold
       (1.647 V at 1.52:1, 1.527 V at most at the other phases there)
       and up to at least 3.97:1 at tt. The datasheet states the limit.
       A cascode gate level that splits the crest between the two
       devices stays an option for later work, its cost at the slow
       corners not measured.
     - ``make loadpull`` (signoff/records/robustness.toml), recorded in
       doc/records/load_pull.csv
   * - M1
     - The settling after EN and RANGE changes was an estimate from the
       gate time constants.
     - Low; a datasheet needs measured figures
     - A switching bench raises EN, lowers and raises RANGE and lowers EN
       in one run at fast_cold and slow_hot. The carrier settles within
       0.2 dB in 2.7 and 4.9 ns after EN rises and in 31.7 to 57.2 ns
       after RANGE changes. HD2 over eight LO periods stays under
       -45 dBm, and no device exceeds 1.492 V. A rectangular window of
       one period reads up to -32 dBm during the RANGE change, because
       the carrier's own change leaks into it, which is the likely source
       of the review's -43.8 dBm. The datasheet advises changing RANGE
       with EN low.
     - ``make switching`` (signoff/records/robustness.toml), recorded in
       doc/records/switching.csv
   * - D1
     - The first Newton iteration starts every node at 0 V, where every
       code bit reads 0 and the antenna power is 0, so a logarithm of it
       returns NaN and the model's operating point fails.
     - Blocks every model row and the model's fault
     - Every logarithm in model/jeweltx.va takes an argument floored at
       1e-21 W (-180 dBm). The compiled model runs by .op from a zero
       start at code 0, at code 15 in both ranges and with EN low, and
       reads the values worked by hand.
     - tests/test_model.py
   * - D2
     - A forced drain swing that is not phased as the load phases it
       gains or loses the output conductance's loss with either sign,
       since the delay from LO pin to unit gate moves by 125 degrees
       over the corners.
     - model_high at one corner whichever sign
     - The drains are forced as VDD - Re{Zd I1 exp(jwt)} with Zd from
       the AC of the extracted attenuator, balun and antenna and I1 from
       the run with the drains at VDD. The load-line loss at code 15
       reads 0.25 to 0.49 dB in the high range over the five corners,
       and the model agrees with the transistors within 0.05 dB there.
     - ``agree`` at five corners
   * - D3
     - Nine or more transients a corner would take the model bench to
       6 to 10 minutes a corner and CI past its budget.
     - CI budget
     - Group currents from operating points, one code 15 transient with
       the drains at VDD, one with the drains forced, and one AC run.
       The model bench took 105 s at slow_cold and 111 s at fast_cold
       on one core. Skew and imbalance are set only in the records.
     - ``model`` at slow_cold and fast_cold, and the CI time in the
       README
   * - D4
     - layout/draw.py looked up every unit by name, so a patch that
       deletes units stopped ``make extract``, and without a build step
       the fault copy kept the clean extraction.
     - The faults check, so no release
     - draw.py draws a dummy wherever ip/output_stage.sp has no unit.
       tests/faults/half_group.patch deletes units 11 to 14 of each half
       with build = "make extract". The merged netlist of the copy has
       11 cascodes a half, and the model's step from code 7 to 8 reads
       -4.77 to -4.81 dB.
     - fault_half_group in signoff/jeweltx.toml, caught by steps_high
   * - D5
     - Leaving out the output conductance moves the model's last step by
       only 0.03 dB, so a comparison of last steps cannot catch the
       model's load error.
     - No row would hold R7
     - The model bench prints its load-line loss at code 15 in each
       range. A known-answer test forces the drains across a 3.1 kOhm
       resistor and 0.1 pF, and reads 0.41 dB of loss with a positive
       sign, the capacitor only as susceptance.
     - tests/test_model.py; ``agree``
   * - H1
     - A trap of 1 nH and 0.58 pF across the drains with 0.5 nH blockers
       took slow_hot to -4.50 dBm at 2480 MHz, because its capacitance
       at f0 made the MIM 40% of the tank and the wcs MIM detuned the
       slow corners.
     - The output power row
     - Two legs of 0.8 nH and 0.60 pF from the drains to a shared node,
       1.6 nH across the drains, and every inductor at Q 10 at f0 and
       3f0 through a series and a parallel resistance. The trap's
       capacitance still raised the balun's loaded Q from 3.0 to 4.0
       and cost the slow corners 0.6 to 0.9 dB, more than the review's
       lumped 0.24 dB, so the balun is tuned above the band and the
       unit current is 3% higher. slow_hot reads -2.49 dBm at 2440 MHz
       (tx) and -2.47 and -2.64 dBm at 2402 and 2480 MHz.
     - ``tx`` at five corners; ``make records-band``
   * - H2
     - Blockers between the attenuator and the balun carry the tank's
       circulating current and took the range step to 22.5 to 23.7 dB.
     - The range step row, 18 to 22 dB
     - The blockers sit between the stage's drains and the attenuator's
       drain inputs, on the link nets, and the wire loads of the drains,
       the trap nodes and the link nets are estimated again in
       ip/jeweltx.sp. The range step reads 20.12 to 20.56 dB at 2440 MHz
       and 20.84 dB at fast_hot and 2480 MHz.
     - ``tx`` range_step_db at five corners; ``make records-band``;
       ``signoff sim signoff/records/records.toml band --corner
       slow_cold,fast_hot --at lo_frequency=2480000000.0``
   * - H3
     - The blockers raise the drains' common-mode impedance at 2f0 from
       7 Ohm to 43 to 48 Ohm, and 20 fF on one inner node of a one-sided
       trap adds a -57.8 dBm term of HD2.
     - HD2 under mismatch, met by 0.31 dB
     - The trap's two legs are mirror images about the axis of the
       halves, with their bottom plates on the shared node, and each
       inductor carries its capacitance to the substrate. The trial
       runs found a worse mechanism than the common mode: 0.5 nH
       blockers resonate with the tank against the trap near 2f0 and
       raised the differential HD2 by 5 dB, to -38.33 dBm in the worst
       mismatch sample. The blockers are 0.22 nH, which also holds the
       drains' common-mode impedance at 2f0 near 20 Ohm. The worst of
       the twelve samples then read -44.08 dBm against -43.31 dBm before
       the trap.
     - ``mc`` at slow_cold; the ``model`` bench prints
       drain_common_2f0_ohm at five corners; notch_rejection of
       signoff/hd3_trap.toml
   * - H4
     - Choosing only the balun's primary again drops the reflected load
       to 89 to 118 Ohm and loses 2 to 7 dB.
     - The output power row
     - Both windings are chosen again, primary halves of 0.60 nH and a
       secondary of 0.82 nH with k 0.8 and Q 10, for about 150 Ohm
       differential at the drains at f0 through the trap and blockers.
     - ``tx`` pout_high_dbm at five corners; the ``model`` bench prints
       drain_difference_f0_ohm
   * - H5
     - At 188 Ohm of drain impedance fast_cold reads 1.620 V on the on
       cascode, and the VSWR held at fast_cold would fall to about
       1.1:1.
     - Device stress under antenna mismatch
     - The drains see 144 to 151 Ohm differential at f0 over the corners
       in the load deck of the ``model`` bench, and the on cascode's peak at fast_cold reads
       1.487 V against 1.491 V before the trap, with the 3% higher
       current. Every device holds 1.65 V up to VSWR 1.78:1 at fast_cold,
       against 1.5:1 before the trap, and up to at least 3.97:1 at tt.
       The load-pull ran at 2440 MHz only. At fast_cold and 2480 MHz the
       on cascode reads 1.501 V at 50 Ohm.
     - ``tx`` stage_peak_v; ``make loadpull``; ``make records-band``
   * - Q1
     - With skew and imbalance zero the model's HD2 read -210.5 dBm at tt
       where the transistors give -58.3 dBm.
     - The model's use as a view; no row
     - The model bench takes the halves' delay, their amplitude
       imbalance, their difference of on-time and one half's second
       harmonic with its phase from the drive and stage balance runs at
       the corner. The difference of on-time, which the thesis's
       relation leaves out, sets most of the HD2 at tt and slow_cold.
       The model reads 1.2 dB over the transistors at tt, 1.3 dB at
       slow_cold and 6.8 dB at fast_cold, where HD2 is 20 dB lower
       (schematic runs, doc/design_notes.md).
     - ``model`` prints model_hd2_dbm and model_hd3_dbm, ``agree``
       prints the transistors' figures and hd2_error_db; tests in
       tests/test_model.py
