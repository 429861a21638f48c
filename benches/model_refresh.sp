Craholt refresh time constant and pedestal of the hold core

.include $ROOT/spice/output_buffer.spice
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

* REFERENCE through the PMU's 5 kOhm
* Settled for both refreshes, then it sleeps with the PMU's own single pole.
.param reference_tau = {5u / ln(vin / 1e-4)}
.param reference_fall = 9.5u
.csparam fall_start = {reference_fall}
vref reference 0 exp({vin} 0 {reference_fall} {reference_tau} 20u 1u)
rref reference vin 5k

* LOGIC
venable_in enable_in 0 pwl(0 0 0.5u 0 0.5002u {vddd})
xenable_driver enable enable_in vddd 0 sg13g2_buf_2
vsample_in sample_in 0 pwl(0 0
+ {first_refresh} 0 {first_refresh+0.2n} {vddd} {first_refresh+window} {vddd} {first_refresh+window+0.2n} 0
+ {second_refresh} 0 {second_refresh+0.2n} {vddd} {second_refresh+window} {vddd} {second_refresh+window+0.2n} 0)
xsample_driver sample sample_in vddd 0 sg13g2_buf_2

* thresholds
vhalf half 0 {vddd/2}
vhigh high 0 {0.9*vdd}
vanalog_half analog_half 0 {vdd/2}

* CORE AND ITS NEXT STAGE
xcore vin hold sample vdda 0 hold_core
xbuffer hold vout nbias enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ vddd vdda 0 output_buffer
xbias enable nbias vdda 0 beta_bias
cload vout 0 10p

* HOLD PRESET
* The supply-ramped operating point below does not keep an .ic, and the hold floated to 14 mV
* in it at fast_hot. An ideal switch holds it empty until 0.5 us before the first refresh.
vpreset_gate preset_gate 0 pwl(0 1 {first_refresh-0.5u} 1 {first_refresh-0.49u} 0)
spreset hold 0 preset_gate 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=10k roff=1e16

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.control
* The operating point of the sleeping macro has nodes held only by leakage, on which the DC
* search fails at -40 C. Its fallback then ramps the supplies over 10 us, as at power-up.
optran 1 0 0 20n 30u 10u
save v(hold) v(reference) v(sample) v(xcore.ck) v(half) v(high) v(analog_half)
tran 1n 10.1u 0 10n

* TIME CONSTANT OF THE FIRST REFRESH, from an empty hold
* Taken on the last decade before the input is reached, where the switch sits at the held level.
let error = abs(v(hold) - input_level)
meas tran sample_rise when v(sample)=v(half) rise=1
meas tran first_edge when v(sample)=v(half) fall=1
meas tran millivolt_time when error=1e-3 fall=1 from=$&sample_rise
meas tran tenth_time when error=1e-4 fall=1 from=$&sample_rise
let probe = first_edge - 5n
meas tran residual find error at=$&probe

* PEDESTAL OF BOTH SAMPLING EDGES
* The second refresh starts from a held input, as every refresh in service does. The first
* starts from an empty hold, as after reset, and its pedestal differs by the charge that the
* auxiliary node kept from the hold before the refresh.
meas tran second_rise when v(sample)=v(half) rise=2
meas tran second_edge when v(sample)=v(half) fall=2
let first_start = sample_rise - 5n
let second_start = second_rise - 5n
meas tran first_track_start find v(hold) at=$&first_start
meas tran second_track_start find v(hold) at=$&second_start

let search_from = first_edge - 5n
meas tran first_ck_start when v(xcore.ck)=v(high) fall=1 from=$&search_from
meas tran first_ck_middle when v(xcore.ck)=v(analog_half) fall=1 from=$&search_from
let before_time = first_ck_start - 0.5n
let after_from = first_ck_middle + 200n
let after_to = first_ck_middle + 400n
meas tran first_before find v(hold) at=$&before_time
meas tran first_after avg v(hold) from=$&after_from to=$&after_to

let search_from = second_edge - 5n
meas tran second_ck_start when v(xcore.ck)=v(high) fall=1 from=$&search_from
meas tran second_ck_middle when v(xcore.ck)=v(analog_half) fall=1 from=$&search_from
let before_time = second_ck_start - 0.5n
let after_from = second_ck_middle + 200n
let after_to = second_ck_middle + 400n
meas tran second_before find v(hold) at=$&before_time
meas tran second_after avg v(hold) from=$&after_from to=$&after_to

* INPUT FEEDTHROUGH
* In hold the auxiliary devices are on, so the input side reaches the hold through the T.
* The ratio is taken over the first 0.5 us of the input's fall, ahead of the T's slow recovery.
let fall_before = fall_start - 5n
let fall_after = fall_start + 0.5u
meas tran hold_fall_before find v(hold) at=$&fall_before
meas tran hold_fall_after find v(hold) at=$&fall_after
meas tran input_fall_after find v(reference) at=$&fall_after

if (sample_rise < millivolt_time) & (millivolt_time < tenth_time) & (tenth_time < first_edge)
  let refresh_tau_ns = (tenth_time - millivolt_time) / ln(10) * 1e9
  let refresh_residual_uv = residual * 1e6
  echo "refresh_tau_ns = $&refresh_tau_ns"
  echo "refresh_residual_uv = $&refresh_residual_uv"
end
if (abs(first_before - input_level) < 1m) & (abs(second_before - input_level) < 1m) & (abs(first_track_start) < 10m)
  let first_pedestal = first_after - first_before
  let second_pedestal = second_after - second_before
  let first_memory = first_track_start - first_before
  let second_memory = second_track_start - second_before
  let pedestal_share_mv_per_v = (first_pedestal - second_pedestal) / (first_memory - second_memory) * 1e3
  let pedestal_mv = (second_pedestal - pedestal_share_mv_per_v * 1e-3 * second_memory) * 1e3
  echo "pedestal_mv = $&pedestal_mv"
  echo "pedestal_share_mv_per_v = $&pedestal_share_mv_per_v"
end
if (input_level - input_fall_after) > 0.1 * input_level
  let feedthrough_mv_per_v = (hold_fall_after - hold_fall_before) / (input_fall_after - input_level) * 1e3
  echo "feedthrough_mv_per_v = $&feedthrough_mv_per_v"
end
.endc
.end
