* hold_core, extracted by Magic
.subckt hold_core vin out sample vdda vss
Cw1 ck out 1.5e-17
.ends
