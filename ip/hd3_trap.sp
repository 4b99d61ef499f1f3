* Jeweltx HD3 trap capacitors
.subckt hd3_trap STAGEP STAGEN TRAPP TRAPN LINKP LINKN VSS

* Trap, two legs from the stage drains to a shared node
* Each leg is 0.8 nH of ip/trap_inductors.sp from STAGEP or STAGEN to TRAPP or
* TRAPN, then this MIM to trap_mid. The bottom plates sit on trap_mid, which
* only common mode moves, so their capacitance to the substrate stays out of
* the differential notch. Each MIM resonates its leg at 3f0 of 2.44 GHz with
* the bcs MIM, less half the leg inductor's 83 fF to the substrate and the
* 10 fF of its feed, because the fast corners need the most rejection.
Xtrap_p TRAPP trap_mid cap_cmim w=19.93u l=19.93u
Xtrap_n TRAPN trap_mid cap_cmim w=19.93u l=19.93u

* Hold trap_mid at VSS through 20 kOhm
* Only the MIMs reach trap_mid, so without it the node has no DC level and
* every operating point with the trap is singular. trap_mid moves only in
* common mode, where 20 kOhm is far above the trap legs' reactance.
Xtrap_bleed trap_mid VSS VSS rppd w=0.5u l=38.7u b=0

* Blockers, one a side across 0.22 nH from STAGEP to LINKP and STAGEN to LINKN
* Each MIM resonates its blocker at 3f0 with the bcs MIM. Bottom plates sit on
* the link side, where the attenuator's wells already load the net.
Xblock_p STAGEP LINKP cap_cmim w=39.84u l=39.84u
Xblock_n STAGEN LINKN cap_cmim w=39.84u l=39.84u
.ends hd3_trap
