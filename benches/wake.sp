Craholt wake after a 100 us hold, sequencer acting

.include $ROOT/spice/sample_hold.spice
.include $ROOT/benches/sequencer_harness.inc
.param vin = 0.3
.param wake_time = 112u
.param stop_time = 142u

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CLOCK AND CONTROLS
* 4 MHz through the PMU's 5 kOhm
vclk clock_source 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clock_source clk 5k
vreset rst_n 0 pwl(0 0 2.1u 0 2.101u {vddd})
vwake wake 0 pwl(0 0 {wake_time} 0 {wake_time+1n} {vddd})
vhalf half 0 {vddd/2}

* REFERENCE
* The PMU's reference sleeps with reference_request low and settles to 0.1 mV in exactly
* the 5 us that the sequencer allows for it, a single pole of tau = 5 us / ln(vin / 0.1 mV).
breference_target reference_target 0 v = {vin} * v(reference_request) / {vddd}
rreference_pole reference_target reference_pole 1k
creference_pole reference_pole 0 {5u / ln(vin / 1e-4) / 1k}
ereference reference 0 reference_pole 0 1
rreference reference vin 5k

* SEQUENCER AND MACRO
xsequencer clk rst_n wake enable sample ready reference_request vddd 0 sequencer_harness
xdut vin vout sample enable vdda 0 sample_hold
cload vout 0 10p

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.control
save v(vout) v(sample) v(ready) v(wake) v(half)
tran 5n $&stop_time
meas tran wake_rise when v(wake)=v(half) rise=1
meas tran sampling_edge when v(sample)=v(half) fall=last to=$&wake_rise
meas tran ready_rise when v(ready)=v(half) rise=1 from=$&wake_rise
meas tran sample_peak max v(sample) from=$&wake_rise to=$&ready_rise
let settled_from = stop_time - 2u
meas tran final avg v(vout) from=$&settled_from to=$&stop_time
let deviation = abs(v(vout) - final)
meas tran settle_time when deviation=1e-3 fall=last from=$&wake_rise
meas tran end_deviation max deviation from=$&settled_from to=$&stop_time
if end_deviation < 1e-3
  let wake_us = (settle_time - wake_rise) * 1e6
  let error_mv = (final - vin) * 1e3
  echo "wake_us = $&wake_us"
  echo "error_mv = $&error_mv"
end
let hold_age_us = (wake_rise - sampling_edge) * 1e6
let ready_us = (ready_rise - wake_rise) * 1e6
let wake_sampling_edges = sample_peak > half
echo "hold_age_us = $&hold_age_us"
echo "ready_us = $&ready_us"
echo "wake_sampling_edges = $&wake_sampling_edges"
.endc
.end
