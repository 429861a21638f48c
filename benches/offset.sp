Craholt output buffer offset at mid input

.include $ROOT/spice/output_buffer.spice
.param vin = 0.3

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
xbuffer hold vout nbias enable vdda 0 output_buffer
cload vout 0 10p

.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.control
save v(hold) v(vout) v(nbias)
op

* Print nothing with a dead bias, because the output then sits at vss.
if v(nbias) gt 0.15
  let offset_mv = (v(vout) - v(hold)) * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "bias did not start: nbias = $&v(nbias)"
end
.endc
.end
