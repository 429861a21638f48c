* hold_core, extracted by Magic
.subckt hold_core vin hold sample vdda vss
X6 hold vss cap_cmim l=20.4u w=20.4u
X37 hold ck xswitch_mid vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
Cw0 ck ckb 1.29019e-15
Cw1 ck hold 1.5e-17
Cw2 hold ck 0.005f
Cw3 ckb hold 2e-16
Cw4 hold xdriver_sample_n 0.03fF
Cw5 hold vss 97.4e-15
Cw6 vin ck 4e-17
.ends
