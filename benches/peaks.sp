* Jeweltx device peak functions
* Include this file in a .control block after the deck's first tran, because
* ngspice refuses a function whose vectors do not exist yet. Each call reads
* the vectors of the current run, and each window is 1 where it counts.

* Define the device peaks over both halves
define peak(difference, window) vecmax(abs(difference) * window)
define halves(one, other, window) max(peak(one, window), peak(other, window))
define cascode_peak(gate, unit_p, unit_n, window) max(max(halves(v(xdut.drainp) - unit_p, v(xdut.drainn) - unit_n, window), halves(gate - unit_p, gate - unit_n, window)), halves(gate - v(xdut.drainp), gate - v(xdut.drainn), window))
define lo_peak(gate_p, gate_n, unit_p, unit_n, window) max(max(halves(unit_p, unit_n, window), halves(gate_p, gate_n, window)), halves(gate_p - unit_p, gate_n - unit_n, window))

* Define the attenuator switch peaks
* Each shunt switch sits between its outer node and the arm node next to it.
* The attenuator's drain-side terminals are the link nets behind the blockers.
define pair_peak(gate, one, other, window) max(peak(gate - one, window), peak(gate - other, window))
define bypass_gate_peak(window) max(pair_peak(v(xdut.xattenuator.bypass_gp), v(xdut.linkp), v(outp), window), pair_peak(v(xdut.xattenuator.bypass_gn), v(xdut.linkn), v(outn), window))
define arm_gate_peak(window) max(pair_peak(v(xdut.xattenuator.drain_arm_gp), v(xdut.linkp), v(xdut.xattenuator.drain_arm_p), window), pair_peak(v(xdut.xattenuator.drain_arm_gn), v(xdut.linkn), v(xdut.xattenuator.drain_arm_n), window))
define load_gate_peak(window) max(pair_peak(v(xdut.xattenuator.out_arm_gp), v(outp), v(xdut.xattenuator.out_arm_p), window), pair_peak(v(xdut.xattenuator.out_arm_gn), v(outn), v(xdut.xattenuator.out_arm_n), window))
define switch_gate_peak(window) max(bypass_gate_peak(window), max(arm_gate_peak(window), load_gate_peak(window)))
define arm_vds_peak(window) max(max(peak(v(xdut.linkp) - v(xdut.xattenuator.drain_arm_p), window), peak(v(xdut.linkn) - v(xdut.xattenuator.drain_arm_n), window)), max(peak(v(outp) - v(xdut.xattenuator.out_arm_p), window), peak(v(outn) - v(xdut.xattenuator.out_arm_n), window)))
define switch_vds_peak(window) max(max(peak(v(xdut.linkp) - v(outp), window), peak(v(xdut.linkn) - v(outn), window)), arm_vds_peak(window))

* Define the off shunt switches' largest |Vgs|, source at the higher terminal
define off_vgs(gate, one, other, window) vecmax((max(one, other) - gate) * window)
define shunt_off_vgs(window) max(max(off_vgs(v(xdut.xattenuator.drain_arm_gp), v(xdut.linkp), v(xdut.xattenuator.drain_arm_p), window), off_vgs(v(xdut.xattenuator.drain_arm_gn), v(xdut.linkn), v(xdut.xattenuator.drain_arm_n), window)), max(off_vgs(v(xdut.xattenuator.out_arm_gp), v(outp), v(xdut.xattenuator.out_arm_p), window), off_vgs(v(xdut.xattenuator.out_arm_gn), v(outn), v(xdut.xattenuator.out_arm_n), window)))

* Define the drains' crest
define drain_crest(window) max(vecmax(v(xdut.drainp) * window), vecmax(v(xdut.drainn) * window))
