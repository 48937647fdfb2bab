* The small regulator with an instance of a cell that does not exist and one with a port short.
.include loop_cells.spice

.subckt ldo vin vss vref vout vsense nb
Xea vin vss nb vref vsense ea mini_amp
Xgain vin vss nb ea vsense gate mini_gainz
Xpass vin vss gate mini_pass
.ends ldo
