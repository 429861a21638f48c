Craholt sampled noise at the hold node, estimate from .noise

.include $ROOT/spice/sample_hold.spice
.include $ROOT/benches/trim_word.inc
.param vin = 0.3
.param trim_code = 256

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* REFERENCE through the PMU's 5 kOhm, the noise input
vref reference 0 dc {vin} ac 1
rref reference vin 5k

* LOGIC, awake and tracking
venable_in enable_in 0 {vddd}
xenable_driver enable enable_in vddd 0 sg13g2_buf_2
vsample_in sample_in 0 {vddd}
xsample_driver sample sample_in vddd 0 sg13g2_buf_2

* MACRO AND LOAD
xdut vin vout sample enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ vddd vdda 0 sample_hold
cload vout 0 10p

* At slow_cold the DC search fails from a cold start once the buffer has its start timer.
* It converges when it starts from the running bias and output, past the start phase.
.nodeset v(xdut.nbias)=0.4 v(xdut.xbuffer.xamplifier.pbias)={vdd-0.5} v(xdut.xbuffer.xamplifier.started)={vdd}
+ v(xdut.xbuffer.xamplifier.hold_low)=0 v(vout)={vin} v(xdut.xbuffer.xamplifier.first)=0.35

.control
* The operating point of the sleeping macro has nodes held only by leakage, on which the DC
* search fails at -40 C. Its fallback then ramps the supplies over 10 us, as at power-up.
optran 1 0 0 20n 30u 10u
op
let hold_error_mv = (v(xdut.hold) - v(reference)) * 1e3
let output_error_mv = (v(vout) - v(reference)) * 1e3

* Go on only from a tracking operating point with the buffer following.
set tracking = 0
if (abs(hold_error_mv) < 0.1) & (abs(output_error_mv) < 10)
  set tracking = 1
  echo "output_error_mv = $&output_error_mv"
end

* The track-mode noise of the switch and the 5 kOhm source, integrated up to well past
* the (5 kOhm + Ron) C_H pole, is what the sampling edge freezes on the hold.
noise v(xdut.hold) vref dec 20 1 10g
setplot noise2
let noise_uv = onoise_total * 1e6
if $tracking
  echo "noise_uv = $&noise_uv"
end
.endc
.end
