Jeweltx design review
=====================

The plan of Jeweltx was reviewed before design work by working concrete
cases through it at the worst corner. This table keeps each finding with
its failing case, its severity, the fix or the reason for none, and the
run that now covers it. Findings R1 to R9 come from the review of the
plan. S1 comes from a second reading of the plan and was checked here by
simulation. Each run named below is a bench of ``signoff/jeweltx.toml``
on the schematic.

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
     - VCAS comes from an rppd divider into a diode-connected replica of
       one unit cell. The window bench gives 398 to 813 uA a unit, a
       spread of 6.2 dB in power, inside the 7 dB budget. The load of
       150 Ohm was chosen from that table (doc/design_notes.md).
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
       at about 0.7 of its channel's swing. The bridged shunt switches
       are stacks of two. The off margin at fast_hot is 0.05 V against
       the 0.1 V budget and is open.
     - ``attenuator`` prints the on overdrive, the off margin and the
       switch peaks
   * - R4
     - A disabled cascode with its gate at VSS sees about 1.79 V gate to
       drain at 1.32 V and code 14.
     - Device reliability
     - Disabled groups park their cascode gates at VOFF, about 0.25 V,
       from a tap of the bias divider.
     - ``tx`` prints off_cascode_vgd_max_v at code 14, held by the row
       off_cascode_gate_voltage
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
     - Not built yet. The compression will be taken from output_stage
       with range_attenuator and the balun at codes 13 to 15, and the
       agreement bench will print the transistors' last step.
     - Pending (model and agree benches)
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
       switches and pulls the node under its cascode to about 0 V while
       the drain crest passes 1.65 V. VOFF relieves only the gate to
       drain voltage, so the parked cascode sees the whole crest as
       drain to source voltage. The tx bench read peaks only at code 15.
     - Device reliability at the fast corners, and it bounds the power
       window
     - The off cascode's drain to source voltage is now an upper bound
       of the power window, the load was chosen as 150 Ohm because it
       gives the widest window, and tx measures the device peaks at
       code 14 as well as 15. The case held: the parked cascode reaches
       1.735 V at fast_cold. With the replica bias the spread is 6.2 dB
       in DC and 8.7 dB in the whole circuit, while this bound leaves a
       window of about 3 dB, so the case is still open.
     - ``tx`` prints off_cascode_vds_max_v at code 14, held by the row
       off_cascode_voltage (pending)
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
       were run again at five corners. The loss is 1.21 dB at tt and is
       still open.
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
