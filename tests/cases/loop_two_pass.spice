* The small regulator with a second pass device beside the first, which the role finder must refuse.
.include loop_cells.spice

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb vref vsense ea mini_amp
Xgain vin vss nb ea vsense gate mini_gain
Xdis vin vss nb vsense gate mini_dis
Xpass vin vss gate vout mini_pass
Xpass2 vin vss gate vout mini_pass
.ends ldo
