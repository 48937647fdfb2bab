.include ../cells/ldo_bias.spice
.include ../cells/ldo_ea.spice
.include ../cells/ldo_gain.spice
.include ../cells/ldo_discharge.spice
.include ../cells/ldo_core.spice
.include ../cells/ldo_pass.spice
.include ../cells/ldo_assist.spice

.subckt ldo vin vss vref vout vsense nb
Xcore vin vss vref vsense gate vout nb pb excess ldo_core
Xpass vin vss gate vout ldo_pass
Xassist vin vss nb pb excess vout ldo_assist
.ends ldo
