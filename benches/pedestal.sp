Craholt hold pedestal at the second refresh

.include $ROOT/spice/sample_hold.spice
.include $ROOT/benches/trim_word.inc
.param vin = 0.3
.param trim_code = 256
.csparam input_level = {vin}
.param window = 1.75u
.param first_refresh = 4u
.param second_refresh = 7u

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE, settled, through the PMU's 5 kOhm
vref reference 0 {vin}
rref reference vin 5k

* LOGIC
* The macro stays awake, so the buffer's input pair loads the hold through both edges.
venable_in enable_in 0 pwl(0 0 0.5u 0 0.5002u {vddd})
xenable_driver enable enable_in vddd 0 sg13g2_buf_2
vsample_in sample_in 0 pwl(0 0
+ {first_refresh} 0 {first_refresh+0.2n} {vddd} {first_refresh+window} {vddd} {first_refresh+window+0.2n} 0
+ {second_refresh} 0 {second_refresh+0.2n} {vddd} {second_refresh+window} {vddd} {second_refresh+window+0.2n} 0)
xsample_driver sample sample_in vddd 0 sg13g2_buf_2

* thresholds on the vdda phases
vhigh high 0 {0.9*vdd}
vlow low 0 {0.1*vdd}
vhalf half 0 {vdd/2}

* MACRO AND LOAD
xdut vin vout sample enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ vddd vdda 0 sample_hold
cload vout 0 10p

* The hold starts empty, so only a refresh brings it to the input. A floating hold node
* can also fail the operating point at these tolerances.
.ic v(xdut.hold)=0

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.control
* The operating point of the sleeping macro has nodes held only by leakage, on which the DC
* search fails at -40 C. Its fallback then ramps the supplies over 10 us, as at power-up.
optran 1 0 0 20n 30u 10u
save v(xdut.hold) v(sample) v(xdut.xcore.ck) v(xdut.xcore.ckb) v(xdut.xcore.clamp_n) v(high) v(low) v(half)
tran 1n 9.2u 0 10n

* EDGES OF THE SECOND SAMPLING EDGE
meas tran sampling_edge when v(sample)=v(half) fall=2
let search_from = sampling_edge - 5n
meas tran ck_start when v(xdut.xcore.ck)=v(high) fall=1 from=$&search_from
meas tran ck_middle when v(xdut.xcore.ck)=v(half) fall=1 from=$&search_from
meas tran ck_end when v(xdut.xcore.ck)=v(low) fall=1 from=$&search_from
meas tran ckb_start when v(xdut.xcore.ckb)=v(low) rise=1 from=$&search_from
meas tran clamp_middle when v(xdut.xcore.clamp_n)=v(half) fall=1 from=$&search_from

* HOLD NODE AROUND THE EDGE
* Samples are taken just before ck leaves vdda, in the non-overlap gap, just before the
* clamp pulls mid up, and averaged from 200 to 400 ns after ck falls.
let before_time = ck_start - 0.5n
let gap_time = (ck_end + ckb_start) / 2
let ckb_time = clamp_middle - 0.3n
let after_from = ck_middle + 200n
let after_to = ck_middle + 400n
meas tran hold_before find v(xdut.hold) at=$&before_time
meas tran hold_gap find v(xdut.hold) at=$&gap_time
meas tran hold_ckb find v(xdut.hold) at=$&ckb_time
meas tran hold_after avg v(xdut.hold) from=$&after_from to=$&after_to

* Print only when the hold tracked the input and the phases came in the designed order.
let tracking_error = abs(hold_before - input_level)
if (tracking_error < 1m) & (ck_start < ck_end) & (ck_end < ckb_start) & (ckb_start < clamp_middle) & (clamp_middle < after_from)
  let pedestal_mv = (hold_after - hold_before) * 1e3
  let gap_mv = (hold_gap - hold_before) * 1e3
  let ckb_edge_mv = (hold_ckb - hold_before) * 1e3
  let ck_fall_ns = (ck_end - ck_start) * 1e9
  let non_overlap_ns = (ckb_start - ck_end) * 1e9
  echo "pedestal_mv = $&pedestal_mv"
  echo "gap_mv = $&gap_mv"
  echo "ckb_edge_mv = $&ckb_edge_mv"
  echo "ck_fall_ns = $&ck_fall_ns"
  echo "non_overlap_ns = $&non_overlap_ns"
end
.endc
.end
