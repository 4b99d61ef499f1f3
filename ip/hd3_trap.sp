* Jeweltx HD3 trap capacitors
.subckt hd3_trap STAGEP STAGEN TRAPP TRAPN LINKP LINKN VSS

* Trap, two legs from the stage drains to a shared node
* Each leg is 1 nH of ip/trap_inductors.sp from STAGEP or STAGEN to TRAPP or
* TRAPN, then this MIM to trap_mid. The bottom plates sit on trap_mid, which
* only common mode moves, so their capacitance to the substrate stays out of
* the differential notch. Sized for 3f0 at 2.44 GHz with the bcs MIM, less
* half the leg inductor's 95 fF to the substrate, because the fast corners
* need the most rejection.
Xtrap_p TRAPP trap_mid cap_cmim w=17.69u l=17.69u
Xtrap_n TRAPN trap_mid cap_cmim w=17.69u l=17.69u

* Blockers, one a side across 0.5 nH from STAGEP to LINKP and STAGEN to LINKN
* Bottom plates on the link side, where the attenuator's wells already load the net
Xblock_p STAGEP LINKP cap_cmim w=26.4u l=26.4u
Xblock_n STAGEN LINKN cap_cmim w=26.4u l=26.4u
.ends hd3_trap
