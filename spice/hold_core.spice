.subckt hold_core vin hold sample vdda vss
xdriver sample ck ckb clamp_n vdda vss phase_driver
xswitch vin hold ck ckb clamp_n vdda vss hold_switch
xcapacitor hold vss hold_capacitor

* WIRE LOADS
* ck, ckb and clamp_n from the driver to the switch, about 30 um of Metal1 each
xwire_ck ck vss cparasitic c=3f
xwire_ckb ckb vss cparasitic c=3f
xwire_clamp clamp_n vss cparasitic c=3f
* hold from the switch to the capacitor array, about 30 um of Metal2
xwire_hold hold vss cparasitic c=3f
* vin from the macro pin to the switch, about 50 um of Metal2
xwire_vin vin vss cparasitic c=5f
.ends hold_core
