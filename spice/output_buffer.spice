.subckt output_buffer inp out nbias enable vdda vss
xamplifier inp out out nbias enable vdda vss buffer_amplifier

* WIRE LOADS
* out back to the inverting input, about 40 um of Metal1
xwire_feedback out vss cparasitic c=4f
.ends output_buffer
