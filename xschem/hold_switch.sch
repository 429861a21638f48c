v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -440 -260 0 0 0.3 0.3 {}
T {MAIN PATH} -40 -120 0 0 0.3 0.3 {}
T {AUXILIARY PATH AND T PSEUDO-RESISTOR} -40 180 0 0 0.3 0.3 {}
T {M1: equal to M1S, so both main devices share Ron.
W 0.8 um holds 5 kOhm + Ron of both to 1.44 us for 0.1 mV at slow_cold.} -60 50 0 0 0.18 0.18 {}
T {M1S: minimum L keeps channel charge and
gate tunnelling small, W from the refresh time.} 240 50 0 0 0.18 0.18 {}
T {MCLAMP: pulls mid to vdda in hold, so M1S
sees Vgs = -V(hold). Minimum size, only leakage to supply.} 540 50 0 0 0.18 0.18 {}
T {M2: equal to M1, keeps aux at the input in hold.} -60 350 0 0 0.18 0.18 {}
T {MR1: long and narrow, off, gate at vss.} 240 350 0 0 0.18 0.18 {}
T {MR2: long and narrow, off. Its source is the hold,
so Vgs = -V(hold) while tmid sits near vdda.} 540 350 0 0 0.18 0.18 {}
T {M2S: equal to M1S, absorbs its channel charge
when ckb rises. Gate tunnelling sets most of the droop.} 840 350 0 0 0.18 0.18 {}
T {MR3: long and narrow shunt leg. Its gate is at vdda because an off MR3
loses to MR1 through its body effect and leaves tmid below the hold.
It carries only the nA leakage of MR1.} 390 650 0 0 0.18 0.18 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=hold}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=ck}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=ckb}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=clamp_n}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 0 0 0 {name=p11 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 20 30 0 1 {name=p12 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=p13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M1S
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 0 1 {name=p14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 280 0 0 0 {name=p15 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 320 30 0 1 {name=p16 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 0 0 1 {name=p17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MCLAMP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=p18 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 580 0 0 0 {name=p19 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 620 -30 0 1 {name=p20 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 0 0 1 {name=p21 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=p22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 300 0 0 {name=p23 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 20 330 0 1 {name=p24 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 20 300 0 1 {name=p25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MR1
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 270 0 1 {name=p26 sig_type=std_logic lab=tmid}
C {devices/lab_pin.sym} 280 300 0 0 {name=p27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 330 0 1 {name=p28 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 320 300 0 1 {name=p29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MR2
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 270 0 1 {name=p30 sig_type=std_logic lab=tmid}
C {devices/lab_pin.sym} 580 300 0 0 {name=p31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 330 0 1 {name=p32 sig_type=std_logic lab=aux2}
C {devices/lab_pin.sym} 620 300 0 1 {name=p33 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=M2S
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 270 0 1 {name=p34 sig_type=std_logic lab=aux2}
C {devices/lab_pin.sym} 880 300 0 0 {name=p35 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 920 330 0 1 {name=p36 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 920 300 0 1 {name=p37 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 600 0 0 {name=MR3
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 570 0 1 {name=p38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 430 600 0 0 {name=p39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 470 630 0 1 {name=p40 sig_type=std_logic lab=tmid}
C {devices/lab_pin.sym} 470 600 0 1 {name=p41 sig_type=std_logic lab=vss}
