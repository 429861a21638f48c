.subckt hold_core vin hold sample vdda vss
xdriver sample ck ckb clamp_n vdda vss phase_driver
xswitch vin hold ck ckb clamp_n vdda vss hold_switch
xcapacitor hold vss hold_capacitor
.ends hold_core
