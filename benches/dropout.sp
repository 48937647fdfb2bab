* dropout at 20 mA, VIN swept down
.include ../top/ldo.spice

* SUPPLY AND REFERENCE
* VIN powers up, holds while the load comes on, then falls from {vdd} to 1 V in 400 us (1.6 mV/us from 1.65 V).
Vsup sup 0 pwl(0 0 5u {vdd} 30u {vdd} 430u 1.0)
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR AND LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p
Iload vout 0 pwl(0 0 10u 0 15u 20m)

.control
save v(vin) v(vout) v(xdut.gate)
tran 50n 430u 0 50n
wrdata dropout.txt v(vin) v(vout)

* OUTPUT BEFORE THE SWEEP
meas tran vout_start avg v(vout) from=25u to=30u
meas tran vin_start avg v(vin) from=25u to=30u
echo "vout_start_v = $&vout_start"

* DROPOUT AT 2 PERCENT LOW
* An output already 2% low before the sweep has no crossing, so the dropout is then taken at the sweep's start.
if vout_start gt 1.176
  meas tran crossing when v(vout)=1.176 fall=1 from=30u
  meas tran vin_drop find v(vin) at=crossing
  meas tran gate_drop find v(xdut.gate) at=crossing
  let value = 1000 * (vin_drop - 1.176)
  echo "dropout_mv = $&value"
  echo "gate_at_dropout_v = $&gate_drop"
  echo "vin_at_dropout_v = $&vin_drop"
else
  meas tran gate_start avg v(xdut.gate) from=25u to=30u
  let value = 1000 * (vin_start - 1.176)
  echo "dropout_mv = $&value"
  echo "gate_at_dropout_v = $&gate_start"
  echo "vin_at_dropout_v = $&vin_start"
end
.endc
