.include hold_core.spice
.include output_buffer.spice

.subckt sample_hold vin vout sample enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3]
+ trim[2] trim[1] trim[0] vddd vdda vss
xcore vin hold sample vdda vss hold_core
xbuffer hold vout nbias enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1]
+ trim[0] vddd vdda vss output_buffer
xbias enable nbias vdda vss beta_bias

* WIRE LOADS
* hold from the capacitor array to the buffer input, about 60 um of Metal2
xwire_hold hold vss cparasitic c=6f
* nbias across the buffer, about 40 um of Metal1
xwire_nbias nbias vss cparasitic c=4f
* enable to the bias and buffer, about 80 um
xwire_enable enable vss cparasitic c=8f
* vout from the buffer to the macro pin, about 100 um of Metal3
xwire_vout vout vss cparasitic c=10f
.ends sample_hold
