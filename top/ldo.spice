.include ../cells/ldo_bias.spice
.include ../cells/ldo_ea.spice
.include ../cells/ldo_gain.spice
.include ../cells/ldo_discharge.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_assist.spice

.subckt ldo vin vss vref vout vsense nb
Xbias vin vss nb pb ldo_bias
Xea vin vss nb pb vref vsense ea excess ldo_ea
Xgain vin vss nb pb ea vsense vref gate vout pr ldo_gain
Xdis vin vss nb pb vsense gate pr vout ldo_discharge
Xpass vin vss gate vout ldo_pass
Xassist vin vss nb pb excess vout ldo_assist
.ends ldo
