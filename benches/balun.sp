* Jeweltx bench balun model, not part of the IP
* Lumped centre-tapped transformer for 150 Ohm differential at 2.44 GHz
* with the IP's tuning capacitor, loaded Q about 3, 1.1 dB loss.
* Every winding has Q = 10 at 2.44 GHz as a series resistance and every
* pair of windings is coupled with k = 0.8.
.subckt balun OUTP OUTN CT ANT VSS

* Primary halves, 0.88 nH each
Lprimary_p OUTP primary_p 0.88n
Rprimary_p primary_p CT 1.349
Lprimary_n CT primary_n 0.88n
Rprimary_n primary_n OUTN 1.349

* Secondary, 1.32 nH
Lsecondary secondary VSS 1.32n
Rsecondary ANT secondary 2.024

* Couple every pair
Khalves Lprimary_p Lprimary_n 0.8
Kp Lprimary_p Lsecondary 0.8
Kn Lprimary_n Lsecondary 0.8
.ends balun
