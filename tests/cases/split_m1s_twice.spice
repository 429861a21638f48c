* hold_core, extracted by Magic
.subckt hold_core vin hold sample vdda vss
X5 xswitch_aux ckb vin vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X6 hold vss cap_cmim l=20.4u w=20.4u
X20 xswitch_tmid vdda vdda vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X30 xswitch_tmid vss xswitch_aux2 vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X37 hold ck xswitch_mid vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.3p ps=2.5u w=0.8u l=0.13u pre_layout=0
X38 hold ck xswitch_mid vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.3p ps=2.5u w=0.8u l=0.13u pre_layout=0
X39 xswitch_mid clamp_n vdda vdda sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X52 xswitch_tmid vss xswitch_aux vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X63 hold ckb xswitch_aux2 vss sg13_lv_nmos ad=0.25p pd=2.1u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X70 xswitch_mid ck vin vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
Cw50 hold xswitch_aux2 1.3301e-16
Cw51 hold xswitch_mid 8.21e-17
.ends hold_core
