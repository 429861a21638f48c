* The cells of bench hold_leakage_split
.subckt hold_switch in hold ck ckb clamp_n vdda vss
XM1 in ck mid vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XM1S mid ck hold vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMCLAMP mid clamp_n vdda vdda sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM2 in ckb aux vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMR1 tmid vss aux vss sg13_lv_nmos w=0.15u l=5u ng=1 m=1
XMR2 tmid vss aux2 vss sg13_lv_nmos w=0.15u l=5u ng=1 m=1
XM2S aux2 ckb hold vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMR3 vdda vdda tmid vss sg13_lv_nmos w=0.15u l=5u ng=1 m=1
.ends

.subckt hold_capacitor top bottom
XC1 top bottom cap_cmim w=20.4e-6 l=20.4e-6 m=1
.ends hold_capacitor

.subckt hold_core vin hold sample vdda vss
xswitch vin hold ck ckb clamp_n vdda vss hold_switch
xcapacitor hold vss hold_capacitor
.ends hold_core
