.subckt hold_core vin hold sample vdda vss
xswitch vin hold ck ckb clamp_n vdda vss hold_switch


.subckt sample_hold vin vout sample enable vdda vss
xcore vin hold sample vdda vss hold_core
xbuffer hold vout nbias enable vdda vss output_buffer
.ends sample_hold
