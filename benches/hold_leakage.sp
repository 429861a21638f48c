Craholt hold node leakage of the sleeping core

.include $ROOT/spice/hold_core.spice
.param vin = 0.3

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* INPUT SIDE at 0 V, the PMU's reference asleep
vref reference 0 0
rref reference vin 5k

* LOGIC, sample low
vsample_in sample_in 0 0
xsample_driver sample sample_in vddd 0 sg13g2_buf_2

* CORE with the hold forced to the held value
xcore vin hold sample vdda 0 hold_core
vforce force 0 {vin}
vhold force hold 0

.options reltol=1e-5 vntol=1e-8 abstol=1e-15
.control
op

* Device terminal currents are taken into the device, so the current into the hold
* from a source terminal on the hold is minus [ise].
let m1s_pa = -@n.xcore.xswitch.xm1s.nsg13_lv_nmos[ise] * 1e12
let m2s_pa = -@n.xcore.xswitch.xm2s.nsg13_lv_nmos[ise] * 1e12
let m2s_gate_pa = @n.xcore.xswitch.xm2s.nsg13_lv_nmos[ige] * 1e12
let mr2_pa = -@n.xcore.xswitch.xmr2.nsg13_lv_nmos[ise] * 1e12

* CHANNEL AND JUNCTION PARTS
* PSP gives ids from drain to source and ijs, igs into the source node, so for a device
* whose source faces the hold (M1S) or the auxiliary inner node (MR2) the three add up to -[ise].
let m1s_channel_pa = @n.xcore.xswitch.xm1s.nsg13_lv_nmos[ids] * 1e12
let m1s_junction_pa = @n.xcore.xswitch.xm1s.nsg13_lv_nmos[ijs] * 1e12
let m1s_overlap_pa = @n.xcore.xswitch.xm1s.nsg13_lv_nmos[igs] * 1e12
let mr2_channel_pa = @n.xcore.xswitch.xmr2.nsg13_lv_nmos[ids] * 1e12
let mr2_junction_pa = @n.xcore.xswitch.xmr2.nsg13_lv_nmos[ijs] * 1e12
let mr2_overlap_pa = @n.xcore.xswitch.xmr2.nsg13_lv_nmos[igs] * 1e12
let m2s_junction_pa = @n.xcore.xswitch.xm2s.nsg13_lv_nmos[ijs] * 1e12
let channel_share = mr2_channel_pa / m1s_channel_pa
let m1s_split_pa = m1s_channel_pa + m1s_junction_pa + m1s_overlap_pa - m1s_pa
let mr2_split_pa = mr2_channel_pa + mr2_junction_pa + mr2_overlap_pa - mr2_pa
let total_pa = -i(vhold) * 1e12
let rate_mv_per_ms = total_pa * 1e-12 / 10p
let core_sleep_na = -i(vdda) * 1e9
let tmid_v = v(xcore.xswitch.tmid)
let mid_v = v(xcore.xswitch.mid)
let ckb_v = v(xcore.ckb)

* The two device paths into the hold must add up to what the forcing source delivers,
* within the solver's resolution of a few fA.
let balance_pa = total_pa - m1s_pa - m2s_pa
let split_error_pa = abs(m1s_split_pa) + abs(mr2_split_pa)
if (abs(balance_pa) < 0.02 * abs(total_pa) + 0.1) & (split_error_pa < 0.01 * abs(m1s_pa) + 0.001)
  echo "m1s_pa = $&m1s_pa"
  echo "m2s_pa = $&m2s_pa"
  echo "m2s_gate_pa = $&m2s_gate_pa"
  echo "mr2_pa = $&mr2_pa"
  echo "m1s_channel_pa = $&m1s_channel_pa"
  echo "m1s_junction_pa = $&m1s_junction_pa"
  echo "m1s_overlap_pa = $&m1s_overlap_pa"
  echo "mr2_channel_pa = $&mr2_channel_pa"
  echo "mr2_junction_pa = $&mr2_junction_pa"
  echo "mr2_overlap_pa = $&mr2_overlap_pa"
  echo "m2s_junction_pa = $&m2s_junction_pa"
  echo "channel_share = $&channel_share"
  echo "total_pa = $&total_pa"
  echo "rate_mv_per_ms = $&rate_mv_per_ms"
  echo "core_sleep_na = $&core_sleep_na"
  echo "tmid_v = $&tmid_v"
  echo "mid_v = $&mid_v"
  echo "ckb_v = $&ckb_v"
else
  echo "device currents do not add up to the hold current: $&balance_pa pA, split $&split_error_pa pA"
end
.endc
.end
