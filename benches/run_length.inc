* restref run length
* The kit's overlap oxide factor is 1.04 at ss and 0.96 at ff. It scales every branch current and so every
* time constant, so ss runs six times and ff half as long as tt.
.param oxide = {sg13g2_lv_pmos_toxovo}
.param scale = {oxide > 1 ? pwr(6, (oxide - 1) / 0.04) : pwr(0.5, (1 - oxide) / 0.04)}
