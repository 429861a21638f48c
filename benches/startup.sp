Craholt bias start-up from enable and from a supply ramp

.include $ROOT/spice/output_buffer.spice
.param vin = 0.3

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vramp vdda_ramp 0 pwl(0 0 1u 0 11u {vdd})
vramp_logic vddd_ramp 0 pwl(0 0 1u 0 11u {vddd})

* BUFFER INPUT
vreference reference 0 {vin}
rreference reference inp 5k

* ENABLE RUN
* Enable rises at 2 us, falls at 12 us and rises again at 16 us, so the restart after a disable is timed too.
venable_in enable_in 0 pwl(0 0 2u 0 2.0002u {vddd} 12u {vddd} 12.0002u 0 16u 0 16.0002u {vddd})
xenable_driver enable enable_in vddd 0 sg13g2_buf_2
vsense_enable vdda vdda_enable 0
xbias_enable enable nbias_enable vdda_enable 0 beta_bias
xbuffer_enable inp out_enable nbias_enable enable vdda 0 output_buffer
cload_enable out_enable 0 10p
xwire_enable enable 0 cparasitic c=8f
xwire_nbias_enable nbias_enable 0 cparasitic c=4f

* SUPPLY RAMP RUN
xramp_driver enable_ramp vddd_ramp vddd_ramp 0 sg13g2_buf_2
vsense_ramp vdda_ramp vdda_ramp_bias 0
xbias_ramp enable_ramp nbias_ramp vdda_ramp_bias 0 beta_bias
xbuffer_ramp inp out_ramp nbias_ramp enable_ramp vdda_ramp 0 output_buffer
cload_ramp out_ramp 0 10p
xwire_ramp enable_ramp 0 cparasitic c=8f
xwire_nbias_ramp nbias_ramp 0 cparasitic c=4f

* KICKED REFERENCE RUN
* A 10 uA pulse into nbias forces this copy into its operating state whatever its own start-up does.
xkicked_driver enable_kicked vddd vddd 0 sg13g2_buf_2
vsense_kicked vdda vdda_kicked 0
xbias_kicked enable_kicked nbias_kicked vdda_kicked 0 beta_bias
xbuffer_kicked inp out_kicked nbias_kicked enable_kicked vdda 0 output_buffer
cload_kicked out_kicked 0 10p
xwire_kicked enable_kicked 0 cparasitic c=8f
xwire_nbias_kicked nbias_kicked 0 cparasitic c=4f
ikick 0 nbias_kicked pulse(0 10u 0.5u 20n 20n 300n 1)

.options reltol=1e-4 method=gear
.control
save i(vsense_enable) i(vsense_ramp) i(vsense_kicked) v(enable) v(vddd)
tran 2n 26u 0 10n

* SETTLED CURRENTS
* Each is the block's own vdda current (both legs of the beta multiplier and its enable logic).
meas tran reference_current avg i(vsense_kicked) from=24u to=26u
meas tran first_current avg i(vsense_enable) from=10u to=12u
meas tran bias_current avg i(vsense_enable) from=24u to=26u
meas tran ramp_current avg i(vsense_ramp) from=24u to=26u
meas tran disabled_current avg i(vsense_enable) from=14u to=15.9u
let reference_ua = reference_current * 1e6
let bias_ua = bias_current * 1e6
let ramp_ua = ramp_current * 1e6
let disabled_na = disabled_current * 1e9
echo "reference_ua = $&reference_ua"
echo "bias_ua = $&bias_ua"
echo "ramp_ua = $&ramp_ua"
echo "disabled_na = $&disabled_na"

* ENABLE EDGES
let logic_half = 0.5 * v(vddd)[0]
let first_edge = -1
let second_edge = -1
meas tran first_edge when v(enable)=$&logic_half rise=1
meas tran second_edge when v(enable)=$&logic_half rise=2

* LAST TIME OUTSIDE 10 PERCENT
* The band is taken around the kicked copy, because a copy that never started would sit inside a band around its own final value.
let outside_enable = abs(i(vsense_enable) / reference_current - 1) gt 0.1
let outside_ramp = abs(i(vsense_ramp) / reference_current - 1) gt 0.1
let first_window = time lt 11.9e-6
let second_window = time gt 14e-6
let first_last = vecmax(time * outside_enable * first_window)
let second_last = vecmax(time * outside_enable * second_window)
let ramp_last = vecmax(time * outside_ramp)

* VALIDITY
let started = 1
if reference_current lt 1e-6
  let started = 0
end
if abs(first_current / reference_current - 1) gt 0.1
  let started = 0
end
if abs(bias_current / reference_current - 1) gt 0.1
  let started = 0
end
if abs(ramp_current / reference_current - 1) gt 0.1
  let started = 0
end
if first_edge lt 0
  let started = 0
end
if second_edge lt 0
  let started = 0
end

* FIGURES
* supply_us is zero when the current is already inside the band as the ramp ends.
if started
  let enable_us = (first_last - first_edge) * 1e6
  let second_us = (second_last - second_edge) * 1e6
  if second_us gt enable_us
    let enable_us = second_us
  end
  let supply_us = (ramp_last - 11e-6) * 1e6
  if supply_us lt 0
    let supply_us = 0
  end
  echo "enable_us = $&enable_us"
  echo "supply_us = $&supply_us"
else
  echo "no start-up figures: a measured copy did not settle within 10% of the kicked copy"
end
.endc
.end
