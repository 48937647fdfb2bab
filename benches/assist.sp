* assist threshold against the amplifier's own balance, loop open at the sense node
.include ../top/ldo.spice

* SUPPLY AND REFERENCE
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* AMPLIFIER AND ASSIST
* ea is held at the mirror diode, where Mc1 keeps it in regulation, so that both outputs see their
* regulating levels. The current into Vhold is the amplifier's error, and its zero is the loop's
* own level.
Vs sense 0 {vref}
Rs sense vsense 100
Xbias vin 0 nb pb ldo_bias
Xea vin 0 nb pb vref vsense ea excess ldo_ea
Ehold held 0 xea.dm 0 1
Vhold held ea 0
Xassist vin 0 nb pb excess vout ldo_assist
Vo out 0 1.2
Ro out vout 1

.control
save i(vhold) i(vo) vref
dc vs 1.15 1.45 0.1m
let error = i(vhold)
let assist = -i(vo)

* LEVEL AND TRIP POINT
meas dc level when error=0
meas dc onset when assist=1u rise=1
let threshold = 1000 * (onset - level)
echo "assist_threshold_mv = $&threshold"

* CURRENT AT THE LEVEL AND ABOVE IT
let above50 = level + 0.05
let above200 = level + 0.2
meas dc at_level find assist at=$&level
meas dc at50 find assist at=$&above50
meas dc at200 find assist at=$&above200
let value = 1e6 * at_level
echo "assist_at_level_ua = $&value"
let value = 1e6 * at50
echo "assist_50mv_ua = $&value"
let value = 1e6 * at200
echo "assist_200mv_ua = $&value"
let reference = v(vref)[0]
let value = 1000 * (level - reference)
echo "level_minus_vref_mv = $&value"
.endc
