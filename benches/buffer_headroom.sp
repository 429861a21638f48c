Craholt output buffer headroom above Vdsat of every device that must stay saturated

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

* The DC search starts from the running bias and buffer, past the start phase.
.nodeset v(xbuffer.xamplifier.pbias)={vdd-0.5} v(xbuffer.xamplifier.started)={vdd} v(xbuffer.xamplifier.hold_low)=0 v(vout)={vin}
+ v(xbuffer.xamplifier.first)={vdd-0.57} v(xbuffer.xamplifier.mirror)={vdd-0.57} v(xbuffer.xamplifier.fold_a)=0.3 v(xbuffer.xamplifier.fold_b)=0.3
+ v(xbuffer.xamplifier.tail)={vin+0.45} v(xbuffer.xamplifier.mirror_top)={vdd-0.33} v(xbuffer.xamplifier.first_top)={vdd-0.33} v(xbuffer.xamplifier.bias_low)=0
+ v(nbias)=0.4 v(xbias.pbias)={vdd-0.4} v(xbias.nmirror)=0.3 v(xbias.ncascode)=0.6
+ v(xbias.disabled)=0 v(xbias.enabled)={vdd} v(xbias.kick)=0
.control
* A DC search whose first iteration fails runs a transient with the supplies ramped over
* 10 us, in which the bias and the start timer come up as they do at power-up. A reset clears
* that setting, so it follows every reset.
let worst = 1e3
foreach input 250 300 350
  alterparam vin = {$input * 1e-3}
  reset
  optran 1 0 0 20n 30u 10u
  op

  * A dead bias, a buffer still in its start state or an output that does not follow the
  * input (a DC search that fell back to a transient) leaves every margin meaningless.
  if v(nbias) le 0.15
    echo "bias did not start at vin = $input mV: nbias = $&v(nbias)"
    quit 1
  end
  if v(xbuffer.xamplifier.hold_low) gt 0.5 * v(vdda)
    echo "buffer still in its start state at vin = $input mV"
    quit 1
  end
  let following = abs(v(vout) - v(hold))
  if following gt 10m
    echo "output does not follow the input at vin = $input mV: vout = $&v(vout)"
    quit 1
  end

  * TAIL AND PAIRS
  let mt = (abs(@n.xbuffer.xamplifier.xmt.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xmt.nsg13_lv_pmos[vdss])) * 1e3
  let m1 = (abs(@n.xbuffer.xamplifier.xm1.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm1.nsg13_lv_pmos[vdss])) * 1e3
  let m2 = (abs(@n.xbuffer.xamplifier.xm2.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm2.nsg13_lv_pmos[vdss])) * 1e3
  let mta = (abs(@n.xbuffer.xamplifier.xmta.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xmta.nsg13_lv_pmos[vdss])) * 1e3
  let ma1 = (abs(@n.xbuffer.xamplifier.xma1.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xma1.nsg13_lv_pmos[vdss])) * 1e3
  let ma2 = (abs(@n.xbuffer.xamplifier.xma2.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xma2.nsg13_lv_pmos[vdss])) * 1e3

  * SINKS AND NMOS CASCODES
  let m3 = (@n.xbuffer.xamplifier.xm3.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm3.nsg13_lv_nmos[vdss]) * 1e3
  let m4 = (@n.xbuffer.xamplifier.xm4.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm4.nsg13_lv_nmos[vdss]) * 1e3
  let m3c = (@n.xbuffer.xamplifier.xm3c.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm3c.nsg13_lv_nmos[vdss]) * 1e3
  let m4c = (@n.xbuffer.xamplifier.xm4c.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm4c.nsg13_lv_nmos[vdss]) * 1e3

  * PMOS MIRROR AND CASCODES
  let m7 = (abs(@n.xbuffer.xamplifier.xm7.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm7.nsg13_lv_pmos[vdss])) * 1e3
  let m8 = (abs(@n.xbuffer.xamplifier.xm8.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm8.nsg13_lv_pmos[vdss])) * 1e3
  let m7c = (abs(@n.xbuffer.xamplifier.xm7c.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm7c.nsg13_lv_pmos[vdss])) * 1e3
  let m8c = (abs(@n.xbuffer.xamplifier.xm8c.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm8c.nsg13_lv_pmos[vdss])) * 1e3

  * OUTPUT STAGE
  let m6 = (abs(@n.xbuffer.xamplifier.xm6.nsg13_lv_pmos[vds]) - abs(@n.xbuffer.xamplifier.xm6.nsg13_lv_pmos[vdss])) * 1e3
  let m5 = (@n.xbuffer.xamplifier.xm5.nsg13_lv_nmos[vds] - @n.xbuffer.xamplifier.xm5.nsg13_lv_nmos[vdss]) * 1e3

  echo "tail_mv_$input = $&mt"
  echo "m1_mv_$input = $&m1"
  echo "m2_mv_$input = $&m2"
  echo "trim_tail_mv_$input = $&mta"
  echo "ma1_mv_$input = $&ma1"
  echo "ma2_mv_$input = $&ma2"
  echo "m3_mv_$input = $&m3"
  echo "m4_mv_$input = $&m4"
  echo "m3c_mv_$input = $&m3c"
  echo "m4c_mv_$input = $&m4c"
  echo "m7_mv_$input = $&m7"
  echo "m8_mv_$input = $&m8"
  echo "m7c_mv_$input = $&m7c"
  echo "m8c_mv_$input = $&m8c"
  echo "m6_mv_$input = $&m6"
  echo "m5_mv_$input = $&m5"

  let margins = vector(16)
  let margins[0] = mt
  let margins[1] = m1
  let margins[2] = m2
  let margins[3] = mta
  let margins[4] = ma1
  let margins[5] = ma2
  let margins[6] = m3
  let margins[7] = m4
  let margins[8] = m3c
  let margins[9] = m4c
  let margins[10] = m7
  let margins[11] = m8
  let margins[12] = m7c
  let margins[13] = m8c
  let margins[14] = m6
  let margins[15] = m5
  let least = vecmin(margins)
  if least lt worst
    let worst = least
  end
end
echo "headroom_mv = $&worst"
.endc
.end
