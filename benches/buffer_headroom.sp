Craholt output buffer headroom of the tail and output devices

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

.control
* LOW END OF THE INPUT RANGE
alterparam vin = 0.25
reset
op
if v(nbias) le 0.15
  echo "bias did not start at vin = 0.25 V: nbias = $&v(nbias)"
  quit 1
end
let tail_margin = (abs(@n.xbuffer.xamplifier.xmt.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xmt.nsg13_lv_pmos[vdss])) * 1e3
let output_margin = (@n.xbuffer.xamplifier.xm5.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm5.nsg13_lv_nmos[vdss]) * 1e3
echo "tail_margin_mv_250 = $&tail_margin"
echo "output_margin_mv_250 = $&output_margin"

* HIGH END
alterparam vin = 0.35
reset
op
if v(nbias) le 0.15
  echo "bias did not start at vin = 0.35 V: nbias = $&v(nbias)"
  quit 1
end
let tail_margin = (abs(@n.xbuffer.xamplifier.xmt.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xmt.nsg13_lv_pmos[vdss])) * 1e3
let output_margin = (@n.xbuffer.xamplifier.xm5.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm5.nsg13_lv_nmos[vdss]) * 1e3
echo "tail_margin_mv_350 = $&tail_margin"
echo "output_margin_mv_350 = $&output_margin"
.endc
.end
