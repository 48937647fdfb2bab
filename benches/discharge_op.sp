* discharge path operating point at no load and 20 mA
.include ../top/ldo.spice

* SUPPLY AND REFERENCE
* The operating points are read late in a transient from a VIN ramp, so a failed op can never become a transient one unseen.
Vsup sup 0 pwl(0 0 5u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR FROM THE CORE'S SCHEMATIC BLOCKS
* The figures below are the devices' own operating-point parameters, and the extracted core carries
* no device names. Its extraction adds only capacitance, so the DC point is the schematic's, and the
* bench joins the core's four blocks as cells/ldo_core.spice does.
.subckt ldo_blocks vin vss vref vout vsense nb
Xbias vin vss nb pb ldo_bias
Xea vin vss nb pb vref vsense ea excess ldo_ea
Xgain vin vss nb pb ea vsense vref gate vout pr ldo_gain
Xdis vin vss nb pb vsense gate pr vout ldo_discharge
Xpass vin vss gate vout ldo_pass
Xassist vin vss nb pb excess vout ldo_assist
.ends ldo_blocks

* REGULATOR AND LOAD
Xdut vin 0 vref vout vout nb ldo_blocks
Cl vout 0 100p
Iload vout 0 pwl(0 0 45u 0 50u 20m)

.control
save v(vin) v(xdut.gate) v(xdut.xdis.gb) v(xdut.xdis.vbase) v(xdut.xdis.ca) v(xdut.xdis.mbg)
save @n.xdut.xdis.xmb.nsg13_hv_nmos[vds] @n.xdut.xdis.xmb.nsg13_hv_nmos[vdss]
save @n.xdut.xdis.xmb.nsg13_hv_nmos[gm] @n.xdut.xdis.xmb.nsg13_hv_nmos[gds]
save @n.xdut.xdis.xmxs.nsg13_hv_nmos[gds] @n.xdut.xdis.xmab.nsg13_hv_pmos[gds] @n.xdut.xdis.xmlx.nsg13_hv_pmos[gds]
save @n.xdut.xdis.xmis1.nsg13_hv_nmos[vds] @n.xdut.xdis.xmis1.nsg13_hv_nmos[vdss]
save @n.xdut.xdis.xmf.nsg13_hv_nmos[vds] @n.xdut.xdis.xmf.nsg13_hv_nmos[vdss]
save @n.xdut.xdis.xmf.nsg13_hv_nmos[ids] @n.xdut.xdis.xmd.nsg13_hv_nmos[ids]
* Steps of at most 50 ns through the supply ramp, as in the dc bench.
tran 50n 80u 0 50n

* DERIVED QUANTITIES
* PSP reports vds and vdss as positive magnitudes for either type. Mb's load is vbase, the common
* source of the two diodes, whose conductance is the sum of the output conductances on it.
let mb_margin = @n.xdut.xdis.xmb.nsg13_hv_nmos[vds] - @n.xdut.xdis.xmb.nsg13_hv_nmos[vdss]
let is_margin = @n.xdut.xdis.xmis1.nsg13_hv_nmos[vds] - @n.xdut.xdis.xmis1.nsg13_hv_nmos[vdss]
let mf_margin = @n.xdut.xdis.xmf.nsg13_hv_nmos[vds] - @n.xdut.xdis.xmf.nsg13_hv_nmos[vdss]
let load_g = @n.xdut.xdis.xmb.nsg13_hv_nmos[gds] + @n.xdut.xdis.xmxs.nsg13_hv_nmos[gds] + @n.xdut.xdis.xmab.nsg13_hv_pmos[gds] + @n.xdut.xdis.xmlx.nsg13_hv_pmos[gds]
let loop_gain = @n.xdut.xdis.xmb.nsg13_hv_nmos[gm] / load_g
let share = abs(@n.xdut.xdis.xmf.nsg13_hv_nmos[ids]) / (abs(@n.xdut.xdis.xmf.nsg13_hv_nmos[ids]) + abs(@n.xdut.xdis.xmd.nsg13_hv_nmos[ids]) + 1e-15)

* NO LOAD
meas tran mb_margin_noload avg mb_margin from=40u to=45u
meas tran is_margin_noload avg is_margin from=40u to=45u
meas tran mf_margin_noload avg mf_margin from=40u to=45u
meas tran loop_gain_noload avg loop_gain from=40u to=45u
meas tran share_noload avg share from=40u to=45u
meas tran gb_noload avg v(xdut.xdis.gb) from=40u to=45u
meas tran vbase_noload avg v(xdut.xdis.vbase) from=40u to=45u
meas tran gate_noload avg v(xdut.gate) from=40u to=45u
meas tran mf_noload avg @n.xdut.xdis.xmf.nsg13_hv_nmos[ids] from=40u to=45u
meas tran md_noload avg @n.xdut.xdis.xmd.nsg13_hv_nmos[ids] from=40u to=45u

* FULL LOAD
meas tran mb_margin_full avg mb_margin from=75u to=80u
meas tran is_margin_full avg is_margin from=75u to=80u
meas tran mf_margin_full avg mf_margin from=75u to=80u
meas tran loop_gain_full avg loop_gain from=75u to=80u
meas tran share_full avg share from=75u to=80u
meas tran gb_full avg v(xdut.xdis.gb) from=75u to=80u
meas tran vbase_full avg v(xdut.xdis.vbase) from=75u to=80u
meas tran gate_full avg v(xdut.gate) from=75u to=80u
meas tran mf_full avg @n.xdut.xdis.xmf.nsg13_hv_nmos[ids] from=75u to=80u
meas tran md_full avg @n.xdut.xdis.xmd.nsg13_hv_nmos[ids] from=75u to=80u

foreach load noload full
  let value = mb_margin_{$load}
  echo "mb_vds_minus_vdsat_v_$load = $&value"
  let value = is_margin_{$load}
  echo "is_vds_minus_vdsat_v_$load = $&value"
  let value = mf_margin_{$load}
  echo "mf_vds_minus_vdsat_v_$load = $&value"
  let value = loop_gain_{$load}
  echo "gmb_rb_$load = $&value"
  let value = share_{$load}
  echo "gate_share_$load = $&value"
  let value = gb_{$load}
  echo "gb_v_$load = $&value"
  let value = vbase_{$load}
  echo "vbase_v_$load = $&value"
  let value = gate_{$load}
  echo "gate_v_$load = $&value"
  let value = 1e6 * mf_{$load}
  echo "mf_ua_$load = $&value"
  let value = 1e6 * md_{$load}
  echo "dump_ua_$load = $&value"
end
.endc
