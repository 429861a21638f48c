v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_switch: same-type cancellation switch. Main path in - M1 - mid - M1S - hold on top, auxiliary path
in - M2 - aux - T pseudo-resistor (MR1, MR2, shunt leg MR3 to vdda) - aux2 - M2S - hold below} 40 -330 0 0 0.25 0.25 {}
T {MAIN PATH} 260 -40 0 0 0.2 0.2 {}
T {AUXILIARY PATH AND T PSEUDO-RESISTOR} 260 250 0 0 0.2 0.2 {}
T {M1: equal to M1S, so both main devices share Ron.
W 0.8 um holds 5 kOhm + Ron of both to 1.44 us
for 0.1 mV at slow_cold (0.7 um took 1.62 us).} 100 -230 0 0 0.15 0.15 {}
T {MCLAMP: pulls mid to vdda in hold, so M1S
sees Vgs = -V(hold). Minimum size, only
leakage to supply.} 760 -90 0 0 0.15 0.15 {}
T {M1S: minimum L keeps channel charge and
gate tunnelling small, W from the refresh time.} 980 -230 0 0 0.15 0.15 {}
T {M2: equal to M1, keeps aux
at the input in hold.} 100 430 0 0 0.15 0.15 {}
T {MR1: long and narrow,
off, gate at vss.} 420 430 0 0 0.15 0.15 {}
T {MR2: long and narrow, off. Its source
is the hold, so Vgs = -V(hold) while
tmid sits near vdda.} 700 430 0 0 0.15 0.15 {}
T {M2S: equal to M1S, absorbs its channel
charge when ckb rises. Gate tunnelling
sets most of the droop.} 1000 430 0 0 0.15 0.15 {}
T {MR3: long and narrow shunt leg. Its gate is at
vdda because an off MR3 loses to MR1 through its
body effect and leaves tmid below the hold.
It carries only the nA leakage of MR1.} 700 110 0 0 0.15 0.15 {}
N 40 150 100 150 {lab=in}
N 100 150 100 0 {lab=in}
N 100 0 170 0 {lab=in}
N 100 150 100 300 {lab=in}
N 100 300 170 300 {lab=in}
N 200 0 200 -70 {lab=vss}
N 200 40 200 70 {lab=ck}
N 230 0 650 0 {lab=mid}
N 650 0 1070 0 {lab=mid}
N 650 -30 650 0 {lab=mid}
N 650 -60 650 -90 {lab=vdda}
N 650 -90 650 -130 {lab=vdda}
N 610 -60 570 -60 {lab=clamp_n}
N 1100 0 1100 -70 {lab=vss}
N 1100 40 1100 70 {lab=ck}
N 1130 0 1200 0 {lab=hold}
N 1200 0 1200 150 {lab=hold}
N 1200 150 1260 150 {lab=hold}
N 1200 150 1200 300 {lab=hold}
N 1130 300 1200 300 {lab=hold}
N 200 260 200 230 {lab=ckb}
N 200 300 200 370 {lab=vss}
N 230 300 470 300 {lab=aux}
N 500 260 500 230 {lab=vss}
N 500 300 500 370 {lab=vss}
N 530 300 650 300 {lab=tmid}
N 650 300 770 300 {lab=tmid}
N 650 250 650 300 {lab=tmid}
N 610 220 610 170 {lab=vdda}
N 610 170 650 170 {lab=vdda}
N 650 190 650 170 {lab=vdda}
N 650 170 650 150 {lab=vdda}
N 650 220 800 220 {lab=vss}
N 800 220 800 260 {lab=vss}
N 800 300 800 370 {lab=vss}
N 830 300 1070 300 {lab=aux2}
N 1100 260 1100 230 {lab=ckb}
N 1100 300 1100 370 {lab=vss}
C {devices/iopin.sym} 40 150 2 0 {name=p1 lab=in}
C {devices/iopin.sym} 1260 150 0 0 {name=p2 lab=hold}
C {devices/iopin.sym} 200 70 1 0 {name=p3 lab=ck}
C {devices/iopin.sym} 200 230 3 0 {name=p4 lab=ckb}
C {devices/iopin.sym} 570 -60 2 0 {name=p5 lab=clamp_n}
C {devices/iopin.sym} 650 -130 3 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 200 370 1 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 20 3 0 {name=M1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 20 3 0 {name=M1S
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 630 -60 0 0 {name=MCLAMP
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 3 1 {name=M2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 1 0 {name=MR1
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 3 1 {name=MR2
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 3 1 {name=M2S
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 220 0 0 {name=MR3
l=5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -70 1 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -70 1 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 70 3 0 {name=p12 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 500 230 1 0 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 370 3 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 650 150 1 0 {name=p15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 220 1 0 {name=p16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 370 3 0 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 230 1 0 {name=p18 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1100 370 3 0 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 400 0 0 0 {name=p20 sig_type=std_logic lab=mid}
C {devices/lab_wire.sym} 360 300 0 0 {name=p21 sig_type=std_logic lab=aux}
C {devices/lab_wire.sym} 720 300 0 0 {name=p22 sig_type=std_logic lab=tmid}
C {devices/lab_wire.sym} 960 300 0 0 {name=p23 sig_type=std_logic lab=aux2}
