* discharge path operating point at no load and 20 mA
.include ../top/ldo.spice

* SUPPLY AND REFERENCE
* The operating points are read late in a transient from a VIN ramp, so a failed op can never become a transient one unseen.
Vsup sup 0 pwl(0 0 5u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR AND LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p
Iload vout 0 pwl(0 0 45u 0 50u 20m)

.control
save v(vin) v(xdut.gate) v(xdut.xdis.gb) v(xdut.xdis.gf) v(xdut.xdis.mbg)
save @n.xdut.xdis.xmb.nsg13_hv_nmos[vds] @n.xdut.xdis.xmb.nsg13_hv_nmos[vdss]
save @n.xdut.xdis.xmb.nsg13_hv_nmos[gm] @n.xdut.xdis.xmb.nsg13_hv_nmos[gds]
save @n.xdut.xdis.xmib.nsg13_hv_pmos[vds] @n.xdut.xdis.xmib.nsg13_hv_pmos[vdss]
save @n.xdut.xdis.xmib.nsg13_hv_pmos[gds]
save @n.xdut.xdis.xmf.nsg13_hv_nmos[vds] @n.xdut.xdis.xmf.nsg13_hv_nmos[vdss]
save @n.xdut.xdis.xmf.nsg13_hv_nmos[ids]
tran 200n 80u 0 200n

* DERIVED QUANTITIES
* PSP reports the PMOS vds and vdss as positive magnitudes, like the NMOS ones.
* Its gmb is the body transconductance, so g_mb below is Mb's gm.
let mb_margin = @n.xdut.xdis.xmb.nsg13_hv_nmos[vds] - @n.xdut.xdis.xmb.nsg13_hv_nmos[vdss]
let mib_margin = @n.xdut.xdis.xmib.nsg13_hv_pmos[vds] - @n.xdut.xdis.xmib.nsg13_hv_pmos[vdss]
let mf_margin = @n.xdut.xdis.xmf.nsg13_hv_nmos[vds] - @n.xdut.xdis.xmf.nsg13_hv_nmos[vdss]
let loop_gain = @n.xdut.xdis.xmb.nsg13_hv_nmos[gm] / (@n.xdut.xdis.xmb.nsg13_hv_nmos[gds] + @n.xdut.xdis.xmib.nsg13_hv_pmos[gds])
let headroom = v(vin) - v(xdut.xdis.gf)

* NO LOAD
meas tran mb_margin_noload avg mb_margin from=40u to=45u
meas tran mib_margin_noload avg mib_margin from=40u to=45u
meas tran mf_margin_noload avg mf_margin from=40u to=45u
meas tran loop_gain_noload avg loop_gain from=40u to=45u
meas tran headroom_noload avg headroom from=40u to=45u
meas tran gb_noload avg v(xdut.xdis.gb) from=40u to=45u
meas tran gf_noload avg v(xdut.xdis.gf) from=40u to=45u
meas tran mbg_noload avg v(xdut.xdis.mbg) from=40u to=45u
meas tran gate_noload avg v(xdut.gate) from=40u to=45u
meas tran mf_noload avg @n.xdut.xdis.xmf.nsg13_hv_nmos[ids] from=40u to=45u

* FULL LOAD
meas tran mb_margin_full avg mb_margin from=75u to=80u
meas tran mib_margin_full avg mib_margin from=75u to=80u
meas tran mf_margin_full avg mf_margin from=75u to=80u
meas tran loop_gain_full avg loop_gain from=75u to=80u
meas tran headroom_full avg headroom from=75u to=80u
meas tran gb_full avg v(xdut.xdis.gb) from=75u to=80u
meas tran gf_full avg v(xdut.xdis.gf) from=75u to=80u
meas tran mbg_full avg v(xdut.xdis.mbg) from=75u to=80u
meas tran gate_full avg v(xdut.gate) from=75u to=80u
meas tran mf_full avg @n.xdut.xdis.xmf.nsg13_hv_nmos[ids] from=75u to=80u

foreach load noload full
  let value = mb_margin_{$load}
  echo "mb_vds_minus_vdsat_v_$load = $&value"
  let value = mib_margin_{$load}
  echo "mib_vds_minus_vdsat_v_$load = $&value"
  let value = mf_margin_{$load}
  echo "mf_vds_minus_vdsat_v_$load = $&value"
  let value = loop_gain_{$load}
  echo "gmb_rb_$load = $&value"
  let value = gb_{$load}
  echo "gb_v_$load = $&value"
  let value = gf_{$load}
  echo "gf_v_$load = $&value"
  let value = headroom_{$load}
  echo "vin_minus_gf_v_$load = $&value"
  let value = mbg_{$load}
  echo "mbg_v_$load = $&value"
  let value = gate_{$load}
  echo "gate_v_$load = $&value"
  let value = 1e6 * mf_{$load}
  echo "mf_ua_$load = $&value"
end
.endc
