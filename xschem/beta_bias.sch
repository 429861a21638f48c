v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta_bias: weak-inversion PMOS beta multiplier on rppd, cascoded NMOS mirror, nbias diode, static start-up detector, series switches and pulls for sleep} -20 -560 0 0 0.3 0.3 {}
T {MP3: three units, so M1 carries
2.4 uA at typical from 0.8 uA legs} 250 -410 0 0 0.15 0.15 {}
T {MSO: cuts the output leg when disabled;
L = 1 um, since a PMOS leaks least at long L
(0.2 nA/um at fast_hot against 4 nA/um at 0.13 um);
W = 2 um keeps its drop under 0.3 V} 250 -250 0 0 0.15 0.15 {}
T {M1: nbias diode, 2 um / 2 um
as the buffer's MB1 copies it} 230 80 0 0 0.15 0.15 {}
T {MPD: pulls nbias to vss when disabled;
short L leaks least} -20 170 0 0 0.15 0.15 {}
T {MP1: unit PMOS diode; W/L = 20 holds it
in weak inversion, and a PMOS keeps
Vsd above 4 UT at fast_hot} 290 -520 0 0 0.15 0.15 {}
T {MPU: holds pbias at vdda
when disabled} 590 -380 0 0 0.15 0.15 {}
T {MSM: cuts the MP1 leg when disabled, L = 1 um} 290 -180 0 0 0.15 0.15 {}
T {MN1C: cascode at MN2C's current, so MN1's
drain sits at nmirror as MN2's does; without it
the Vds difference gave MP1 up to 31% more current
than MP2 and a corner spread of 2.3} 250 -60 0 0 0.15 0.15 {}
T {MN1: mirror of MN2} 490 60 0 0 0.15 0.15 {}
T {R1: rppd, about 80 kOhm: 0.8 uA a leg at typical,
UT ln 8 over R, so the leg goes as T/R and
spreads 1.97x from slow_cold to fast_hot} 790 -420 0 0 0.15 0.15 {}
T {MP2: eight units, K = 8} 800 -310 0 0 0.15 0.15 {}
T {MSW: cuts the MP2 leg when disabled, L = 1 um} 800 -200 0 0 0.15 0.15 {}
T {MN2C, MN2: stacked diodes; ncascode
sets MN1C's gate} 800 -20 0 0 0.15 0.15 {}
T {START-UP} 920 -500 0 0 0.2 0.2 {}
T {MSU: detector load; L = 40 um
limits it to about 0.15 uA} 990 -390 0 0 0.15 0.15 {}
T {MDET: 0.15 of M1's W/L, so kick falls
once nbias carries about 40% of its
current, and sits near vss when running} 870 -110 0 0 0.15 0.15 {}
T {MCLR: holds kick at vss
while disabled} 1110 -140 0 0 0.15 0.15 {}
T {MST: start device from pbias into nmirror
while kick is high; off with a negative
Vgs once kick falls} 1220 -110 0 0 0.15 0.15 {}
T {MI1P, MI2P: enable inverters on vdda} 1540 -400 0 0 0.15 0.15 {}
T {MI1N, MI2N: off while enabled and
disabled in turn; minimum size for leakage} 1540 -140 0 0 0.15 0.15 {}
N -20 -440 200 -440 {lab=vdda}
N 200 -440 440 -440 {lab=vdda}
N 440 -440 560 -440 {lab=vdda}
N 560 -440 760 -440 {lab=vdda}
N 760 -440 960 -440 {lab=vdda}
N 960 -440 1500 -440 {lab=vdda}
N 1500 -440 1660 -440 {lab=vdda}
N -20 320 60 320 {lab=vss}
N 60 320 200 320 {lab=vss}
N 200 320 440 320 {lab=vss}
N 440 320 760 320 {lab=vss}
N 200 -390 200 -440 {lab=vdda}
N 200 -360 200 -390 {lab=vdda}
N 200 -330 200 -290 {lab=output_drain}
N 240 -260 280 -260 {lab=disabled}
N 200 -260 160 -260 {lab=vdda}
N 200 -230 200 -140 {lab=nbias}
N 200 -140 200 40 {lab=nbias}
N -20 -140 60 -140 {lab=nbias}
N 60 -140 200 -140 {lab=nbias}
N 200 40 200 70 {lab=nbias}
N 200 40 160 40 {lab=nbias}
N 160 40 160 100 {lab=nbias}
N 200 100 200 130 {lab=vss}
N 200 130 200 320 {lab=vss}
N 60 70 60 -140 {lab=nbias}
N 20 100 -20 100 {lab=disabled}
N 60 100 60 130 {lab=vss}
N 60 130 60 320 {lab=vss}
N 440 -390 440 -440 {lab=vdda}
N 440 -360 440 -390 {lab=vdda}
N 240 -360 400 -360 {lab=pbias}
N 440 -330 440 -300 {lab=pbias}
N 440 -300 400 -300 {lab=pbias}
N 400 -300 400 -360 {lab=pbias}
N 440 -300 560 -300 {lab=pbias}
N 560 -300 680 -300 {lab=pbias}
N 440 -300 440 -250 {lab=pbias}
N 400 -220 360 -220 {lab=disabled}
N 440 -220 480 -220 {lab=vdda}
N 440 -190 440 -130 {lab=mirror_top}
N 440 -100 400 -100 {lab=vss}
N 440 -70 440 0 {lab=mirror_low}
N 440 30 440 60 {lab=vss}
N 440 60 440 320 {lab=vss}
N 560 -390 560 -440 {lab=vdda}
N 560 -360 560 -390 {lab=vdda}
N 560 -330 560 -300 {lab=pbias}
N 520 -360 500 -360 {lab=enabled}
N 760 -410 760 -440 {lab=vdda}
N 760 -350 760 -310 {lab=resistor_bottom}
N 760 -280 800 -280 {lab=vdda}
N 680 -300 680 -280 {lab=pbias}
N 680 -280 720 -280 {lab=pbias}
N 760 -250 760 -210 {lab=switched_drain}
N 720 -180 680 -180 {lab=disabled}
N 760 -180 800 -180 {lab=vdda}
N 760 -150 760 -100 {lab=ncascode}
N 760 -100 760 -70 {lab=ncascode}
N 480 -100 700 -100 {lab=ncascode}
N 700 -100 760 -100 {lab=ncascode}
N 700 -100 700 -40 {lab=ncascode}
N 700 -40 720 -40 {lab=ncascode}
N 760 -40 800 -40 {lab=vss}
N 760 -10 760 30 {lab=nmirror}
N 760 30 760 70 {lab=nmirror}
N 480 30 700 30 {lab=nmirror}
N 700 30 760 30 {lab=nmirror}
N 700 30 700 100 {lab=nmirror}
N 700 100 720 100 {lab=nmirror}
N 760 100 760 130 {lab=vss}
N 760 130 760 320 {lab=vss}
N 960 -390 960 -440 {lab=vdda}
N 960 -360 960 -390 {lab=vdda}
N 920 -360 880 -360 {lab=disabled}
N 960 -330 960 -240 {lab=kick}
N 960 -240 960 -210 {lab=kick}
N 920 -180 880 -180 {lab=nbias}
N 960 -180 960 -150 {lab=vss}
N 960 -150 960 -120 {lab=vss}
N 960 -240 1080 -240 {lab=kick}
N 1080 -240 1080 -210 {lab=kick}
N 1120 -180 1160 -180 {lab=disabled}
N 1080 -180 1080 -150 {lab=vss}
N 1080 -150 1080 -120 {lab=vss}
N 1080 -240 1220 -240 {lab=kick}
N 1220 -240 1220 -180 {lab=kick}
N 1220 -180 1260 -180 {lab=kick}
N 1300 -210 1300 -250 {lab=pbias}
N 1300 -150 1300 -110 {lab=nmirror}
N 1300 -180 1340 -180 {lab=vss}
N 1500 -390 1500 -440 {lab=vdda}
N 1500 -360 1500 -390 {lab=vdda}
N 1500 -330 1500 -280 {lab=disabled}
N 1500 -280 1500 -230 {lab=disabled}
N 1500 -200 1500 -170 {lab=vss}
N 1500 -170 1500 -140 {lab=vss}
N 1380 -280 1420 -280 {lab=enable}
N 1420 -360 1420 -280 {lab=enable}
N 1420 -280 1420 -200 {lab=enable}
N 1420 -360 1460 -360 {lab=enable}
N 1420 -200 1460 -200 {lab=enable}
N 1660 -390 1660 -440 {lab=vdda}
N 1660 -360 1660 -390 {lab=vdda}
N 1500 -280 1580 -280 {lab=disabled}
N 1580 -360 1580 -280 {lab=disabled}
N 1580 -280 1580 -200 {lab=disabled}
N 1580 -360 1620 -360 {lab=disabled}
N 1580 -200 1620 -200 {lab=disabled}
N 1660 -330 1660 -280 {lab=enabled}
N 1660 -280 1660 -230 {lab=enabled}
N 1660 -280 1720 -280 {lab=enabled}
N 1660 -200 1660 -170 {lab=vss}
N 1660 -170 1660 -140 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -360 0 1 {name=MP3
l=1u
w=60u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -260 0 1 {name=MSO
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 100 0 0 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 100 0 0 {name=MPD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -360 0 0 {name=MP1
l=1u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -220 0 0 {name=MSM
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 -100 0 1 {name=MN1C
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 30 0 1 {name=MN1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -360 0 0 {name=MPU
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 760 -380 0 0 {name=R1
w=0.5e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -280 0 0 {name=MP2
l=1u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -180 0 0 {name=MSW
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -40 0 0 {name=MN2C
l=1u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 100 0 0 {name=MN2
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -360 0 0 {name=MSU
l=40u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -180 0 0 {name=MDET
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -180 0 1 {name=MCLR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -180 0 0 {name=MST
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -360 0 0 {name=MI1P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -200 0 0 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -360 0 0 {name=MI2P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MI2N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 1380 -280 0 0 {name=p0 lab=enable}
C {devices/iopin.sym} -20 -140 2 0 {name=p1 lab=nbias}
C {devices/iopin.sym} -20 -440 2 0 {name=p2 lab=vdda}
C {devices/iopin.sym} -20 320 2 0 {name=p3 lab=vss}
C {devices/lab_pin.sym} 280 -260 2 0 {name=l1 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 160 -260 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 360 -220 0 0 {name=l4 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 480 -220 2 0 {name=l5 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -360 0 0 {name=l7 sig_type=std_logic lab=enabled}
C {devices/lab_pin.sym} 800 -280 2 0 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l9 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 800 -180 2 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 -40 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l12 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 960 -120 3 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -180 2 0 {name=l15 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 1080 -120 3 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -250 1 0 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1300 -110 3 0 {name=l18 sig_type=std_logic lab=nmirror}
C {devices/lab_pin.sym} 1340 -180 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1500 -140 3 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1720 -280 2 0 {name=l21 sig_type=std_logic lab=enabled}
C {devices/lab_pin.sym} 1660 -140 3 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 620 -300 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 200 -310 0 1 {name=l31 sig_type=std_logic lab=output_drain}
C {devices/lab_wire.sym} 440 -160 0 1 {name=l32 sig_type=std_logic lab=mirror_top}
C {devices/lab_wire.sym} 440 -30 0 1 {name=l33 sig_type=std_logic lab=mirror_low}
C {devices/lab_wire.sym} 760 -330 0 0 {name=l34 sig_type=std_logic lab=resistor_bottom}
C {devices/lab_wire.sym} 760 -230 0 0 {name=l35 sig_type=std_logic lab=switched_drain}
C {devices/lab_wire.sym} 600 -100 0 0 {name=l36 sig_type=std_logic lab=ncascode}
C {devices/lab_wire.sym} 600 30 0 0 {name=l37 sig_type=std_logic lab=nmirror}
C {devices/lab_wire.sym} 1020 -240 0 0 {name=l38 sig_type=std_logic lab=kick}
C {devices/lab_wire.sym} 1540 -280 0 0 {name=l39 sig_type=std_logic lab=disabled}
