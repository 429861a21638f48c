Craholt output buffer offset at mid input

.include $ROOT/spice/output_buffer.spice
.include $ROOT/benches/trim_word.inc
.param vin = 0.3
.param trim_code = 256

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
xbuffer hold vout nbias enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ vddd vdda 0 output_buffer
cload vout 0 10p

* The DC search starts from the running bias and buffer, past the start phase, with a 1e15 Ohm
* shunt on every node (1 fA at 1 V).
.nodeset v(xbuffer.xamplifier.pbias)={vdd-0.5} v(xbuffer.xamplifier.started)={vdd} v(xbuffer.xamplifier.hold_low)=0 v(vout)={vin}
+ v(xbuffer.xamplifier.first)={vdd-0.57} v(xbuffer.xamplifier.mirror)={vdd-0.57} v(xbuffer.xamplifier.fold_a)=0.3 v(xbuffer.xamplifier.fold_b)=0.3
+ v(xbuffer.xamplifier.tail)={vin+0.45} v(xbuffer.xamplifier.mirror_top)={vdd-0.33} v(xbuffer.xamplifier.first_top)={vdd-0.33} v(xbuffer.xamplifier.bias_low)=0
+ v(nbias)=0.4 v(xbias.pbias)={vdd-0.4} v(xbias.nmirror)=0.3 v(xbias.ncascode)=0.6
+ v(xbias.disabled)=0 v(xbias.enabled)={vdd} v(xbias.kick)=0
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 rshunt=1e15
.control
* A DC search that fails falls back to a transient with the supplies ramped over 10 us, in
* which the bias and the start timer come up as they do at power-up.
optran 1 0 0 20n 30u 10u
save v(hold) v(vout) v(nbias) v(vdda) v(xbuffer.xamplifier.hold_low)
op

* Print nothing with a dead bias, a buffer still in its start state or an output far
* from the input, because none of them is an offset.
if v(nbias) le 0.15
  echo "bias did not start: nbias = $&v(nbias)"
  quit 1
end
if v(xbuffer.xamplifier.hold_low) gt 0.5 * v(vdda)
  echo "buffer still in its start state: hold_low = $&v(xbuffer.xamplifier.hold_low)"
  quit 1
end
let offset_mv = (v(vout) - v(hold)) * 1e3
if abs(offset_mv) gt 50
  echo "output does not follow the input: vout = $&v(vout)"
  quit 1
end
echo "offset_mv = $&offset_mv"
.endc
.end
