Jeweltx figure model over codes 4 to 15 in both ranges
.option num_threads=1
.include model.card

Vsupply vdd 0 {vdd}

* High range, codes 4 to 15
Nhigh4 vdd 0 vdd vdd 0 0 vdd 0 pout_high4 hd2_high4 hd3_high4 jeweltx_card
Nhigh5 vdd 0 vdd vdd vdd 0 vdd 0 pout_high5 hd2_high5 hd3_high5 jeweltx_card
Nhigh6 vdd 0 vdd vdd 0 vdd vdd 0 pout_high6 hd2_high6 hd3_high6 jeweltx_card
Nhigh7 vdd 0 vdd vdd vdd vdd vdd 0 pout_high7 hd2_high7 hd3_high7 jeweltx_card
Nhigh8 vdd 0 vdd vdd 0 0 0 vdd pout_high8 hd2_high8 hd3_high8 jeweltx_card
Nhigh9 vdd 0 vdd vdd vdd 0 0 vdd pout_high9 hd2_high9 hd3_high9 jeweltx_card
Nhigh10 vdd 0 vdd vdd 0 vdd 0 vdd pout_high10 hd2_high10 hd3_high10 jeweltx_card
Nhigh11 vdd 0 vdd vdd vdd vdd 0 vdd pout_high11 hd2_high11 hd3_high11 jeweltx_card
Nhigh12 vdd 0 vdd vdd 0 0 vdd vdd pout_high12 hd2_high12 hd3_high12 jeweltx_card
Nhigh13 vdd 0 vdd vdd vdd 0 vdd vdd pout_high13 hd2_high13 hd3_high13 jeweltx_card
Nhigh14 vdd 0 vdd vdd 0 vdd vdd vdd pout_high14 hd2_high14 hd3_high14 jeweltx_card
Nhigh15 vdd 0 vdd vdd vdd vdd vdd vdd pout_high15 hd2_high15 hd3_high15 jeweltx_card

* Low range, codes 4 to 15
Nlow4 vdd 0 vdd 0 0 0 vdd 0 pout_low4 hd2_low4 hd3_low4 jeweltx_card
Nlow5 vdd 0 vdd 0 vdd 0 vdd 0 pout_low5 hd2_low5 hd3_low5 jeweltx_card
Nlow6 vdd 0 vdd 0 0 vdd vdd 0 pout_low6 hd2_low6 hd3_low6 jeweltx_card
Nlow7 vdd 0 vdd 0 vdd vdd vdd 0 pout_low7 hd2_low7 hd3_low7 jeweltx_card
Nlow8 vdd 0 vdd 0 0 0 0 vdd pout_low8 hd2_low8 hd3_low8 jeweltx_card
Nlow9 vdd 0 vdd 0 vdd 0 0 vdd pout_low9 hd2_low9 hd3_low9 jeweltx_card
Nlow10 vdd 0 vdd 0 0 vdd 0 vdd pout_low10 hd2_low10 hd3_low10 jeweltx_card
Nlow11 vdd 0 vdd 0 vdd vdd 0 vdd pout_low11 hd2_low11 hd3_low11 jeweltx_card
Nlow12 vdd 0 vdd 0 0 0 vdd vdd pout_low12 hd2_low12 hd3_low12 jeweltx_card
Nlow13 vdd 0 vdd 0 vdd 0 vdd vdd pout_low13 hd2_low13 hd3_low13 jeweltx_card
Nlow14 vdd 0 vdd 0 0 vdd vdd vdd pout_low14 hd2_low14 hd3_low14 jeweltx_card
Nlow15 vdd 0 vdd 0 vdd vdd vdd vdd pout_low15 hd2_low15 hd3_low15 jeweltx_card
* The same at code 15 with no output conductance, for the load-line loss
Nlossless_high vdd 0 vdd vdd vdd vdd vdd vdd pout_lossless_high hd2_lossless_high hd3_lossless_high jeweltx_lossless
Nlossless_low vdd 0 vdd 0 vdd vdd vdd vdd pout_lossless_low hd2_lossless_low hd3_lossless_low jeweltx_lossless

.control
op
let pout_high_dbm = v(pout_high15)
let pout_low_dbm = v(pout_low15)
let loadline_loss_high_db = v(pout_lossless_high) - v(pout_high15)
let loadline_loss_low_db = v(pout_lossless_low) - v(pout_low15)
let hd2_high_dbm = v(hd2_high15)
let hd3_high_dbm = v(hd3_high15)
print pout_high_dbm pout_low_dbm loadline_loss_high_db loadline_loss_low_db
print hd2_high_dbm hd3_high_dbm
print v(pout_high4) v(pout_high5) v(pout_high6) v(pout_high7) v(pout_high8) v(pout_high9) v(pout_high10) v(pout_high11) v(pout_high12) v(pout_high13) v(pout_high14) v(pout_high15)
print v(pout_low4) v(pout_low5) v(pout_low6) v(pout_low7) v(pout_low8) v(pout_low9) v(pout_low10) v(pout_low11) v(pout_low12) v(pout_low13) v(pout_low14) v(pout_low15)
.endc
.end
