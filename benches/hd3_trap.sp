Jeweltx HD3 trap notch bench, extracted MIMs with their lumped inductors
* The trap and the blockers are linear, so an AC run gives the network's
* rejection at every frequency. A differential AC current, as the stage's
* cascodes drive, feeds STAGEP and STAGEN. LINKP and LINKN carry a fixed
* stand-in for the attenuator and the balun: 150 Ohm differential with 1.2 pF
* across it, as 75 Ohm and 2.4 pF from each side to ground. That is what the
* tank looks like at 3f0, where its capacitance and the resistor set the load.
* The balun's inductance is left out, because the balun is chosen again around
* the trap; a fixed inductor tuned to 1.2 pF at f0 would count the trap's own
* capacitance as detuning at f0 that the chosen balun removes (with 3.545 nH
* across the links, the rejection at 3f0 read 0.4 to 0.7 dB lower at tt,
* slow_cold and fast_cold). A copy of the same load driven through a short
* stands in for the network, and the rejection at each frequency is the
* network's loss there less its loss at f0.
.option num_threads=1
.include $ROOT/ip/trap_inductors.sp

* Network under test
Idrive stagen stagep dc 0 ac 1
Xdut stagep stagen trapp trapn linkp linkn 0 hd3_trap
Xinductors stagep stagen trapp trapn linkp linkn 0 trap_inductors
Rloadp linkp 0 75
Rloadn linkn 0 75
Cloadp linkp 0 2.4p
Cloadn linkn 0 2.4p
Enet net 0 linkp linkn 1

* Same load with the network replaced by a short
Iref refn refp dc 0 ac 1
Rrefp refp 0 75
Rrefn refn 0 75
Crefp refp 0 2.4p
Crefn refn 0 2.4p
Eref ref 0 refp refn 1

* Sweep from f0 to 3.5 f0 in 5 MHz steps, which holds the notches at every
* corner: the MIM's cap corner moves them by about 5% either way.
.control
save v(net) v(ref)
ac lin 1221 2.44g 8.54g
let loss = db(v(ref)/v(net))
meas ac carrier_loss_db find loss at=2.44g
meas ac third_loss_db find loss at=7.32g
meas ac notch_loss_db max loss from=6.1g to=8.54g
* Rejection at 3f0, and the notches' depth: the deepest rejection from 2.5 f0
* to 3.5 f0, wherever the corner puts it (its frequency is in run.log)
let rejection_3f0_db = third_loss_db - carrier_loss_db
let notch_rejection_db = notch_loss_db - carrier_loss_db
print rejection_3f0_db notch_rejection_db
.endc
.end
