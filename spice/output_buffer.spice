.include trim_path.spice

.subckt output_buffer inp out nbias enable trim[8] trim[7] trim[6] trim[5] trim[4] trim[3]
+ trim[2] trim[1] trim[0] vddd vdda vss
xamplifier inp out out nbias enable trim_p trim_n vdda vss buffer_amplifier
xtrim trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ nbias enable trim_p trim_n vddd vdda vss trim_path

* WIRE LOADS
* out back to the inverting input, about 40 um of Metal1
xwire_feedback out vss cparasitic c=4f
.ends output_buffer
