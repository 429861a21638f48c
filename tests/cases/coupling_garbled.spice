* hold_core, extracted by Magic
.subckt hold_core vin hold sample vdda vss
Cw1 ck hold 1.5e-17
Cw2 hold ckb about_a_femtofarad
.ends
