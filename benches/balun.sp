* Jeweltx bench balun model, not part of the IP
* Lumped centre-tapped transformer for about 150 Ohm differential at the
* stage's drains at 2.44 GHz, through the HD3 trap's blockers, with the IP's
* tuning capacitor. Every winding has Q = 10 at 2.44 GHz as a series
* resistance and every pair of windings is coupled with k = 0.8.
* The loaded Q is about 4.0 at tt, from the -3 dB width of the antenna power
* for a fixed drain current, against 3.0 without the trap, because the trap
* adds its capacitance to the tank. Both windings were chosen again for the
* trap, and the tank peaks near 2.52 GHz at tt, above the band, so that the
* slow corners, whose tank sits lower, keep their carrier.
.subckt balun OUTP OUTN CT ANT VSS

* Primary halves, 0.60 nH each
Lprimary_p OUTP primary_p 0.60n
Rprimary_p primary_p CT 0.920
Lprimary_n CT primary_n 0.60n
Rprimary_n primary_n OUTN 0.920

* Secondary, 0.82 nH
Lsecondary secondary VSS 0.82n
Rsecondary ANT secondary 1.257

* Couple every pair
Khalves Lprimary_p Lprimary_n 0.8
Kp Lprimary_p Lsecondary 0.8
Kn Lprimary_n Lsecondary 0.8
.ends balun
