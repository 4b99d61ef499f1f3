Two tones at 2.44 GHz and 4.88 GHz into 50 Ohm, HD2 at -45 dBc
.option num_threads=1

* Carrier of 0 dBm at the load and its second harmonic 45 dB down
Vcarrier a 0 sin(0 0.316228 2.44g)
Vsecond ant a sin(0 0.0017783 4.88g)
Rload ant 0 50

.control
tran 1p 10n
write two_tone.raw v(ant)
.endc
.end
