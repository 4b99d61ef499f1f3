* Jeweltx nodes of the device peaks
* Save them before the first tran of a deck that reads benches/peaks.sp.
save v(xdut.drainp) v(xdut.drainn) v(xdut.linkp) v(xdut.linkn) v(outp) v(outn)
save v(xdut.gatep7) v(xdut.gaten7)
save v(xdut.xstage.unit_p7) v(xdut.xstage.unit_n7) v(xdut.xstage.cascode_gate3)
save v(xdut.xattenuator.bypass_gp) v(xdut.xattenuator.bypass_gn)
save v(xdut.xattenuator.drain_arm_p) v(xdut.xattenuator.drain_arm_n)
save v(xdut.xattenuator.drain_arm_gp) v(xdut.xattenuator.drain_arm_gn)
save v(xdut.xattenuator.out_arm_p) v(xdut.xattenuator.out_arm_n)
save v(xdut.xattenuator.out_arm_gp) v(xdut.xattenuator.out_arm_gn)
