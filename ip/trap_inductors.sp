* Jeweltx trap inductors
* The kit has no simulation model for its inductor PCells and the extraction
* gives no inductance, so these are lumped and sit outside the drawn core, as
* the balun does. Each value comes from tools/inductor_estimate.py, which draws
* the kit's inductor2 PCell, takes its inductance from the current-sheet
* expression for an octagonal spiral and its capacitance to the substrate from
* the kit's extraction rules for TopMetal2 and TopMetal1. Run it as
*   python3 tools/inductor_estimate.py --inductance 0.8 --turns 2 --width 8
*     --inductance 0.22 --turns 1 --width 10
.subckt trap_inductors STAGEP STAGEN TRAPP TRAPN LINKP LINKN VSS

* Trap legs, 0.8 nH each, 2 turns of 8 um, 93.9 um inside, 130.1 um outside
* The trap adds 9/8 of its capacitance to the tank at f0, which raises the
* balun's loaded Q and its loss, so the legs are as large as the slow corners'
* rejection at 3f0 allows. 1.6 nH across the drains cost 0.4 to 0.9 dB at the
* slow corners (doc/design_notes.md).
Xtrap_p STAGEP TRAPP VSS spiral l=0.8n rs=0.920 rp=490.5 csub=83.2f
Xtrap_n STAGEN TRAPN VSS spiral l=0.8n rs=0.920 rp=490.5 csub=83.2f

* Blockers, 0.22 nH each, 1 turn of 10 um, 93.4 um inside, 113.4 um outside
* They sit between the stage and the attenuator, where they carry only the
* load current and not the tank's circulating current. At 2f0 a blocker is
* inductive, and above about 0.27 nH the pair resonates with the trap's
* capacitance near 2f0 and raises the differential HD2 that reaches the
* antenna. 0.5 nH raised it by 5 dB (doc/design_notes.md).
Xblock_p STAGEP LINKP VSS spiral l=0.22n rs=0.253 rp=134.9 csub=38.7f
Xblock_n STAGEN LINKN VSS spiral l=0.22n rs=0.253 rp=134.9 csub=38.7f
.ends trap_inductors

* Spiral with Q 10 at both f0 and 3f0
* A series resistance alone gives Q 10 at one frequency only. With rs at 0.075
* and rp at 40 times the reactance at 2.44 GHz, Q is 10.0 at 2.44 and 7.32 GHz.
* The capacitance to the substrate is split between the two ends.
.subckt spiral A B VSS l=1n rs=1 rp=600 csub=50f
Lspiral A inner {l}
Rseries inner B {rs}
Rparallel A B {rp}
Xsubstrate_a A VSS cparasitic c={csub/2}
Xsubstrate_b B VSS cparasitic c={csub/2}
.ends spiral
