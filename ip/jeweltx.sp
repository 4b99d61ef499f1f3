* Jeweltx top level
.subckt jeweltx VDD VSS EN RANGE CODE0 CODE1 CODE2 CODE3 LOP LON OUTP OUTN

* LO buffer
Xbuffer VDD VSS EN CODE0 CODE1 CODE2 CODE3 LOP LON
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13 gatep14
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13 gaten14
+ replicap replican lo_buffer

* Cascode bias
Xbias VDD VSS EN vcas replicap replican cascode_bias

* Output stage
Xstage VDD VSS
+ gatep0 gatep1 gatep2 gatep3 gatep4 gatep5 gatep6 gatep7 gatep8 gatep9 gatep10 gatep11 gatep12 gatep13 gatep14
+ gaten0 gaten1 gaten2 gaten3 gaten4 gaten5 gaten6 gaten7 gaten8 gaten9 gaten10 gaten11 gaten12 gaten13 gaten14
+ CODE0 CODE1 CODE2 CODE3 vcas drainp drainn output_stage

* Range attenuator and tuning
Xattenuator VDD VSS EN RANGE linkp linkn OUTP OUTN range_attenuator

* HD3 trap and blockers between the stage and the attenuator
* Place them after the other blocks, so that a mismatch sample of the blocks
* above draws the same values as it did before the trap.
Xtrap drainp drainn trapp trapn linkp linkn VSS hd3_trap
Xinductors drainp drainn trapp trapn linkp linkn VSS trap_inductors

* Estimate the wire loads between the blocks
* The unit gate nets run about 40 um each from the buffer into the array.
Xwire_gatep0 gatep0 VSS cparasitic c=4f
Xwire_gatep1 gatep1 VSS cparasitic c=4f
Xwire_gatep2 gatep2 VSS cparasitic c=4f
Xwire_gatep3 gatep3 VSS cparasitic c=4f
Xwire_gatep4 gatep4 VSS cparasitic c=4f
Xwire_gatep5 gatep5 VSS cparasitic c=4f
Xwire_gatep6 gatep6 VSS cparasitic c=4f
Xwire_gatep7 gatep7 VSS cparasitic c=4f
Xwire_gatep8 gatep8 VSS cparasitic c=4f
Xwire_gatep9 gatep9 VSS cparasitic c=4f
Xwire_gatep10 gatep10 VSS cparasitic c=4f
Xwire_gatep11 gatep11 VSS cparasitic c=4f
Xwire_gatep12 gatep12 VSS cparasitic c=4f
Xwire_gatep13 gatep13 VSS cparasitic c=4f
Xwire_gatep14 gatep14 VSS cparasitic c=4f
Xwire_gaten0 gaten0 VSS cparasitic c=4f
Xwire_gaten1 gaten1 VSS cparasitic c=4f
Xwire_gaten2 gaten2 VSS cparasitic c=4f
Xwire_gaten3 gaten3 VSS cparasitic c=4f
Xwire_gaten4 gaten4 VSS cparasitic c=4f
Xwire_gaten5 gaten5 VSS cparasitic c=4f
Xwire_gaten6 gaten6 VSS cparasitic c=4f
Xwire_gaten7 gaten7 VSS cparasitic c=4f
Xwire_gaten8 gaten8 VSS cparasitic c=4f
Xwire_gaten9 gaten9 VSS cparasitic c=4f
Xwire_gaten10 gaten10 VSS cparasitic c=4f
Xwire_gaten11 gaten11 VSS cparasitic c=4f
Xwire_gaten12 gaten12 VSS cparasitic c=4f
Xwire_gaten13 gaten13 VSS cparasitic c=4f
Xwire_gaten14 gaten14 VSS cparasitic c=4f

* The drains run about 40 um to the trap's block and from there on TopMetal2
* to the trap leg and the blocker outside the core, about 100 um each.
Xwire_drainp drainp VSS cparasitic c=25f
Xwire_drainn drainn VSS cparasitic c=25f

* The trap nodes run about 100 um of TopMetal2 to their legs.
Xwire_trapp trapp VSS cparasitic c=10f
Xwire_trapn trapn VSS cparasitic c=10f

* The link nets run from the blockers back into the core and about 40 um on
* to the attenuator.
Xwire_linkp linkp VSS cparasitic c=15f
Xwire_linkn linkn VSS cparasitic c=15f

* The output nets run about 150 um of wide Metal5 each to the balun.
Xwire_outp OUTP VSS cparasitic c=20f
Xwire_outn OUTN VSS cparasitic c=20f

* The bias net runs from the bias to the edge of the output stage.
Xwire_vcas vcas VSS cparasitic c=10f

* The replica gate nets run about 40 um each, as the unit gates do, and add
* the 2 fF that a unit gate carries inside the drawn stage.
Xwire_replicap replicap VSS cparasitic c=6f
Xwire_replican replican VSS cparasitic c=6f
* Add the attenuator's n-well junctions, from ip/well_junctions.sp
Xwells OUTP OUTN linkp linkn VSS well_junctions
.ends jeweltx
