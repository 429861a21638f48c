Craholt trim step of the output buffer at both end codes

.include $ROOT/spice/output_buffer.spice
.include $ROOT/benches/trim_word.inc
.param vin = 0.3
.param trim_code = 0

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* INPUT
vsource source 0 {vin}
rsource source hold 5k

* LOGIC
xenable_driver enable vddd vddd 0 sg13g2_buf_2

* BIAS, BUFFER AND LOAD
xbias enable nbias vdda 0 beta_bias
xwire_nbias nbias 0 cparasitic c=4f
xbuffer hold vout nbias enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1]
+ trim[0] vddd vdda 0 output_buffer
cload vout 0 10p

* The DC search starts from the running bias and buffer, past the start phase.
.nodeset v(xbuffer.xamplifier.pbias)={vdd-0.5} v(xbuffer.xamplifier.started)={vdd} v(xbuffer.xamplifier.hold_low)=0 v(vout)={vin}
+ v(xbuffer.xamplifier.first)={vdd-0.57} v(xbuffer.xamplifier.mirror)={vdd-0.57} v(xbuffer.xamplifier.fold_a)=0.3 v(xbuffer.xamplifier.fold_b)=0.3
+ v(xbuffer.xamplifier.tail)={vin+0.45} v(xbuffer.xamplifier.mirror_top)={vdd-0.33} v(xbuffer.xamplifier.first_top)={vdd-0.33} v(xbuffer.xamplifier.bias_low)=0
+ v(nbias)=0.4 v(xbias.pbias)={vdd-0.4} v(xbias.nmirror)=0.3 v(xbias.ncascode)=0.6
+ v(xbias.disabled)=0 v(xbias.enabled)={vdd} v(xbias.kick)=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e15
.control
* A DC search whose first iteration fails runs a transient with the supplies ramped over
* 10 us, in which the bias and the start timer come up as they do at power-up. A reset clears
* that setting, so it follows every reset.
let low_error = -1
let high_error = -1

* LOWEST CODE
alterparam trim_code = 0
reset
optran 1 0 0 20n 30u 10u
op
if (v(nbias) gt 0.15) & (v(xbuffer.xamplifier.hold_low) lt 0.1)
  let low_error = v(vout) - v(hold)
end

* HIGHEST CODE
alterparam trim_code = 511
reset
optran 1 0 0 20n 30u 10u
op
if (v(nbias) gt 0.15) & (v(xbuffer.xamplifier.hold_low) lt 0.1)
  let high_error = v(vout) - v(hold)
end

* The correction rises with the code, so a span of the wrong sign is no step.
if (low_error gt -1) & (high_error gt -1) & (high_error gt low_error)
  let trim_step_mv = (high_error - low_error) / 511 * 1e3
  echo "trim_step_mv = $&trim_step_mv"
else
  echo "no trim step: a code's operating point did not run, or the span is not positive"
end
.endc
.end
