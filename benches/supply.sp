Craholt analog supply current, awake and asleep

.include $ROOT/spice/sample_hold.spice
.include $ROOT/benches/trim_word.inc
.param vin = 0.3
* Awake at the middle code; asleep every trim bit is high at vddd, the level shifters' worst case.
.param trim_code = 256
.param sleep_code = 511
.param word_change = 60u
.csparam input_level = {vin}

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE
* The PMU's reference is up while the macro is awake and at 0 V while it sleeps.
vref reference 0 pwl(0 0 1u {vin} 30u {vin} 30.2u 0)
rref reference vin 5k

* LOGIC
venable_in enable_in 0 pwl(0 0 1u 0 1.0002u {vddd} 30u {vddd} 30.0002u 0)
xenable_driver enable enable_in vddd 0 sg13g2_buf_2
vsample_in sample_in 0 pwl(0 0 10u 0 10.0002u {vddd} 11.75u {vddd} 11.7502u 0)
xsample_driver sample sample_in vddd 0 sg13g2_buf_2

* MACRO AND LOAD
xdut vin vout sample enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ vddd vdda 0 sample_hold
cload vout 0 10p

.options reltol=1e-4 method=gear
.control
* The operating point of the sleeping macro has nodes held only by leakage, on which the DC
* search fails at -40 C. Its fallback then ramps the supplies over 10 us, as at power-up.
optran 1 0 0 20n 30u 10u
save i(vdda) v(vout) v(xdut.hold)
tran 5n 150u
meas tran active_current avg i(vdda) from=20u to=29u
meas tran sleep_current avg i(vdda) from=110u to=150u
meas tran awake_output find v(vout) at=29u
meas tran asleep_output find v(vout) at=150u
meas tran asleep_hold find v(xdut.hold) at=150u

* A current counts only in the state it belongs to: awake with the output following
* the sampled input, asleep with the output at vss and the sample still held.
let awake_error = abs(awake_output - input_level)
let hold_error = abs(asleep_hold - input_level)
if awake_error lt 1m
  let active_ua = -active_current * 1e6
  echo "active_ua = $&active_ua"
end
if (abs(asleep_output) lt 10m) & (hold_error lt 10m)
  let sleep_na = -sleep_current * 1e9
  echo "sleep_na = $&sleep_na"
end
.endc
.end
