.subckt trim_path trim[8] trim[7] trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
+ nbias enable trim_p trim_n vddd vdda vss

* LEVEL SHIFTERS
* The shifters run from the DAC's gated rail, so asleep they hold no state and draw nothing.
xshift8 trim[8] bit8 bit_b8 vddd rail vss level_shifter
xshift7 trim[7] bit7 bit_b7 vddd rail vss level_shifter
xshift6 trim[6] bit6 bit_b6 vddd rail vss level_shifter
xshift5 trim[5] bit5 bit_b5 vddd rail vss level_shifter
xshift4 trim[4] bit4 bit_b4 vddd rail vss level_shifter
xshift3 trim[3] bit3 bit_b3 vddd rail vss level_shifter
xshift2 trim[2] bit2 bit_b2 vddd rail vss level_shifter
xshift1 trim[1] bit1 bit_b1 vddd rail vss level_shifter
xshift0 trim[0] bit0 bit_b0 vddd rail vss level_shifter

* DAC
xdac bit8 bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ bit_b8 bit_b7 bit_b6 bit_b5 bit_b4 bit_b3 bit_b2 bit_b1 bit_b0
+ enable trim_p trim_n rail vdda vss nbias trim_dac

* WIRE LOADS
* trim_p and trim_n from the DAC to the buffer's auxiliary pair, about 60 um of Metal2 each
xwire_trim_p trim_p vss cparasitic c=6f
xwire_trim_n trim_n vss cparasitic c=6f
.ends trim_path
