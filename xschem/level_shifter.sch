v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {level_shifter: one trim bit from vddd to vdda, cross-coupled PMOS pair with NMOS pull-downs, no static current} 0 -420 0 0 0.3 0.3 {}
T {MP1, MP2: weak cross-coupled loads,
L = 0.5 um so the pull-downs win
at vddd 1.08 V against vdda 1.32 V} 560 -330 0 0 0.15 0.15 {}
T {MN1, MN2: pull-downs, W/L = 7.7,
driven from vddd} 560 -50 0 0 0.15 0.15 {}
T {MIP, MIN: input inverter on vddd for the
second pull-down; L = 0.5 um PMOS keeps
its off current low at fast_hot} 440 170 0 0 0.15 0.15 {}
T {vdda is the trim path's gated rail: asleep it sits at vss,
so neither side of the pair can leak} 0 -380 0 0 0.15 0.15 {}
N 0 -300 300 -300 {lab=vdda}
N 300 -300 500 -300 {lab=vdda}
N 300 -250 300 -300 {lab=vdda}
N 500 -250 500 -300 {lab=vdda}
N 300 -220 300 -250 {lab=vdda}
N 500 -220 500 -250 {lab=vdda}
N 300 -190 300 -140 {lab=out_b}
N 300 -140 300 -110 {lab=out_b}
N 300 -110 300 -90 {lab=out_b}
N 500 -190 500 -160 {lab=out}
N 500 -160 500 -120 {lab=out}
N 500 -120 500 -90 {lab=out}
N 340 -220 360 -220 {lab=out}
N 360 -220 360 -160 {lab=out}
N 360 -160 500 -160 {lab=out}
N 460 -220 440 -220 {lab=out_b}
N 440 -220 440 -140 {lab=out_b}
N 440 -140 300 -140 {lab=out_b}
N 500 -120 700 -120 {lab=out}
N 300 -110 150 -110 {lab=out_b}
N 300 -60 300 -30 {lab=vss}
N 500 -60 500 -30 {lab=vss}
N 300 -30 300 0 {lab=vss}
N 500 -30 500 0 {lab=vss}
N 300 0 500 0 {lab=vss}
N 0 -60 200 -60 {lab=in}
N 200 -60 260 -60 {lab=in}
N 200 -60 200 240 {lab=in}
N 200 240 360 240 {lab=in}
N 360 200 360 240 {lab=in}
N 360 240 360 280 {lab=in}
N 540 -60 600 -60 {lab=in_b}
N 600 -60 600 240 {lab=in_b}
N 400 240 600 240 {lab=in_b}
N 400 230 400 240 {lab=in_b}
N 400 240 400 250 {lab=in_b}
N 400 110 400 170 {lab=vddd}
N 400 170 400 200 {lab=vddd}
N 400 280 400 310 {lab=vss}
N 400 310 400 340 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -220 0 1 {name=MP1
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -220 0 0 {name=MP2
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=MN1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -60 0 1 {name=MN2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 200 0 0 {name=MIP
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 280 0 0 {name=MIN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 0 -60 0 0 {name=p0 lab=in}
C {devices/opin.sym} 700 -120 0 0 {name=p1 lab=out}
C {devices/opin.sym} 150 -110 2 0 {name=p2 lab=out_b}
C {devices/iopin.sym} 400 110 3 0 {name=p3 lab=vddd}
C {devices/iopin.sym} 0 -300 2 0 {name=p4 lab=vdda}
C {devices/iopin.sym} 400 340 1 0 {name=p5 lab=vss}
C {devices/lab_pin.sym} 500 0 2 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 580 240 0 0 {name=l2 sig_type=std_logic lab=in_b}
