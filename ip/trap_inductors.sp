* Jeweltx trap inductors
* The kit has no simulation model for its inductor PCells and the extraction
* gives no inductance, so these are lumped and sit outside the drawn core, as
* the balun does. Each value comes from tools/inductor_estimate.py, which draws
* the kit's inductor2 PCell, takes its inductance from the current-sheet
* expression for an octagonal spiral and its capacitance to the substrate from
* the kit's extraction rules for TopMetal2 and TopMetal1. Run it as
*   python3 tools/inductor_estimate.py --inductance 1.0 --turns 2 --width 8
*     --inductance 0.5 --turns 1 --width 10
.subckt trap_inductors STAGEP STAGEN TRAPP TRAPN LINKP LINKN VSS

* Trap legs, 1.0 nH each, 2 turns of 8 um, 113.8 um inside, 150.1 um outside
* 2 nH across the drains keeps the trap's MIM small. The trap adds 9/8 of its
* capacitance to the tank at f0, and a larger MIM detuned the slow corners.
Xtrap_p STAGEP TRAPP VSS spiral l=1.0n rs=1.15 rp=613.2 csub=94.8f
Xtrap_n STAGEN TRAPN VSS spiral l=1.0n rs=1.15 rp=613.2 csub=94.8f

* Blockers, 0.5 nH each, 1 turn of 10 um, 185.6 um inside, 205.6 um outside
* They sit between the stage and the attenuator, where they carry only the
* load current and not the tank's circulating current.
Xblock_p STAGEP LINKP VSS spiral l=0.5n rs=0.575 rp=306.6 csub=67.7f
Xblock_n STAGEN LINKN VSS spiral l=0.5n rs=0.575 rp=306.6 csub=67.7f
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
