.subckt ldo_core vin vss vref vsense gate vout nb pb excess
Xbias vin vss nb pb ldo_bias
Xea vin vss nb pb vref vsense ea excess ldo_ea
Xgain vin vss nb pb ea vsense vref gate vout pr ldo_gain
Xdis vin vss nb pb vsense gate pr vout ldo_discharge
.ends ldo_core
