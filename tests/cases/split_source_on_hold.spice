* hold_core, extracted by Magic
.subckt hold_core vin hold sample vdda vss
X5 xswitch_aux ckb vin vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
X6 hold vss cap_cmim l=20.4u w=20.4u
X12 xswitch_aux2 vss xswitch_tmid vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X20 xswitch_tmid vdda vdda vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X41 xswitch_mid ck hold vss sg13_lv_nmos ad=0.3p pd=2.5u as=0.272p
+ ps=2.28u w=0.8u l=0.13u pre_layout=0
X52 xswitch_tmid vss xswitch_aux vss sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=5u pre_layout=0
X58 XSWITCH_AUX2 CKB HOLD VSS SG13_LV_NMOS AD=0.272P PD=2.28U AS=0.25P PS=2.1U W=0.8U L=0.13U PRE_LAYOUT=0
X70 xswitch_mid ck vin vss sg13_lv_nmos ad=0.272p pd=2.28u as=0.272p ps=2.28u w=0.8u l=0.13u pre_layout=0
Cw50 hold xswitch_aux2 1.3301e-16
.ends hold_core
