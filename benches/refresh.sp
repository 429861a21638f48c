Craholt refresh from an empty hold node

.include $ROOT/spice/sample_hold.spice
.include $ROOT/benches/trim_word.inc
.param vin = 0.3
.param trim_code = 256
.param window = 1.75u
.param sample_start = 12u

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE, settled, through the PMU's 5 kOhm
vref reference 0 {vin}
rref reference vin 5k

* LOGIC
* enable and sample come from kit standard cells on vddd
venable_in enable_in 0 pwl(0 0 1u 0 1.2u {vddd})
xenable_driver enable enable_in vddd 0 sg13g2_buf_2
vsample_in sample_in 0 pwl(0 0 {sample_start} 0 {sample_start+0.2n} {vddd} {sample_start+window} {vddd} {sample_start+window+0.2n} 0)
xsample_driver sample sample_in vddd 0 sg13g2_buf_2

* threshold for the logic edges
vhalf half 0 {vddd/2}

* MACRO AND LOAD
xdut vin vout sample enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ vddd vdda 0 sample_hold
cload vout 0 10p

* The hold node starts empty while the bias and buffer wake.
.ic v(xdut.hold)=0

.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear
.control
* The operating point of the sleeping macro has nodes held only by leakage, on which the DC
* search fails at -40 C. Its fallback then ramps the supplies over 10 us, as at power-up.
optran 1 0 0 20n 30u 10u
save v(xdut.hold) v(sample) v(reference) v(half)
tran 2n 15u
let error = abs(v(xdut.hold) - v(reference))
meas tran sample_rise when v(sample)=v(half) rise=1
meas tran sampling_edge when v(sample)=v(half) fall=1
let probe = sampling_edge - 5n
meas tran error_at_edge find error at=$&probe
meas tran settle_time when error=1e-4 fall=last from=$&sample_rise to=$&probe
if error_at_edge lt 1e-4
  let settle_us = (settle_time - sample_rise) * 1e6
  let edge_error_uv = error_at_edge * 1e6
  echo "settle_us = $&settle_us"
  echo "edge_error_uv = $&edge_error_uv"
end
.endc
.end
