v {xschem version=3.4.7 file_version=1.2}
T {Typed out by beta_bias.py} 0 -500 0 0 0.3 0.3 {}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M4
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -270 2 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 -330 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 60 -300 2 0 {name=l10 sig_type=std_logic lab=vdda}
N 20 -300 60 -300 {lab=vdda}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l12 sig_type=std_logic lab=pbias}
T {mirror to the nbias diode; L = 2 um as M3} -60 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l15 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l16 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 460 -300 2 0 {name=l17 sig_type=std_logic lab=vdda}
N 420 -300 460 -300 {lab=vdda}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l19 sig_type=std_logic lab=pbias}
T {PMOS diode; W/L = 2 leaves M2 0.4 V of Vds at slow_cold} 340 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 60 0 2 0 {name=l24 sig_type=std_logic lab=vss}
N 20 0 60 0 {lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 sig_type=std_logic lab=nbias}
T {nbias diode, about 2.5 uA; W and L set by the buffer mirrors} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -120 0 0 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 2 0 {name=l29 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 420 -90 2 0 {name=l30 sig_type=std_logic lab=switched_drain}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l31 sig_type=std_logic lab=vss}
N 420 -120 460 -120 {lab=vss}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l33 sig_type=std_logic lab=enabled}
T {cuts the M2 leg when disabled; short L leaks least} 340 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l36 sig_type=std_logic lab=switched_drain}
C {devices/lab_pin.sym} 420 30 2 0 {name=l37 sig_type=std_logic lab=resistor_top}
C {devices/lab_pin.sym} 460 0 2 0 {name=l38 sig_type=std_logic lab=vss}
N 420 0 460 0 {lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l40 sig_type=std_logic lab=nbias}
T {four M1 fingers, K = 4} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -300 0 0 {name=MPU
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -270 2 0 {name=l43 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 -330 2 0 {name=l44 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 -300 2 0 {name=l45 sig_type=std_logic lab=vdda}
N 820 -300 860 -300 {lab=vdda}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l47 sig_type=std_logic lab=enabled}
T {holds pbias at vdda when disabled} 740 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MPD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l50 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 820 30 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 2 0 {name=l52 sig_type=std_logic lab=vss}
N 820 0 860 0 {lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l54 sig_type=std_logic lab=disabled}
T {pulls nbias to vss when disabled; short L leaks least} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MI1P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -270 2 0 {name=l57 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 1220 -330 2 0 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1260 -300 2 0 {name=l59 sig_type=std_logic lab=vdda}
N 1220 -300 1260 -300 {lab=vdda}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l61 sig_type=std_logic lab=enable}
T {enable inverter on vdda} 1140 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -120 0 0 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=l64 sig_type=std_logic lab=disabled}
C {devices/lab_pin.sym} 1220 -90 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -120 2 0 {name=l66 sig_type=std_logic lab=vss}
N 1220 -120 1260 -120 {lab=vss}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l68 sig_type=std_logic lab=enable}
T {off while disabled; minimum size for leakage} 1140 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MI2P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -270 2 0 {name=l71 sig_type=std_logic lab=enabled}
C {devices/lab_pin.sym} 1620 -330 2 0 {name=l72 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1660 -300 2 0 {name=l73 sig_type=std_logic lab=vdda}
N 1620 -300 1660 -300 {lab=vdda}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l75 sig_type=std_logic lab=disabled}
T {second inverter, drives the kick capacitor} 1540 -255 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -120 0 0 {name=MI2N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -150 2 0 {name=l78 sig_type=std_logic lab=enabled}
C {devices/lab_pin.sym} 1620 -90 2 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -120 2 0 {name=l80 sig_type=std_logic lab=vss}
N 1620 -120 1660 -120 {lab=vss}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l82 sig_type=std_logic lab=disabled}
T {weak on purpose: enabled falls slowly so C1 cannot pull kick far below vss} 1540 -75 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MST
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 70 2 0 {name=l85 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 130 2 0 {name=l86 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1260 100 2 0 {name=l87 sig_type=std_logic lab=vss}
N 1220 100 1260 100 {lab=vss}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l89 sig_type=std_logic lab=kick}
T {start-up injector from pbias into nbias} 1140 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MDET
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 70 2 0 {name=l92 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 1620 130 2 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 100 2 0 {name=l94 sig_type=std_logic lab=vss}
N 1620 100 1660 100 {lab=vss}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l96 sig_type=std_logic lab=nbias}
T {discharges kick once nbias runs; long L for a low threshold} 1540 145 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MCLR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 70 2 0 {name=l99 sig_type=std_logic lab=kick}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 100 2 0 {name=l101 sig_type=std_logic lab=vss}
N 2020 100 2060 100 {lab=vss}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l103 sig_type=std_logic lab=disabled}
T {holds kick at vss while disabled} 1940 145 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R1
w=0.5e-6
l=65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 170 2 0 {name=l106 sig_type=std_logic lab=resistor_top}
C {devices/lab_pin.sym} 400 230 2 0 {name=l107 sig_type=std_logic lab=vss}
T {rppd, about 33 kOhm: 2.4 uA in each leg at typical, 1.4 to 3.6 uA over the corners} 340 245 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=C1
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 -230 2 0 {name=l110 sig_type=std_logic lab=enabled}
C {devices/lab_pin.sym} 2000 -170 2 0 {name=l111 sig_type=std_logic lab=kick}
T {about 54 fF, far above the kick node's own few fF, so the enable edge or the supply ramp lifts kick past threshold} 1940 -145 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -300 0 0 {name=p0 lab=enable}
C {devices/iopin.sym} -300 -240 0 0 {name=p1 lab=nbias}
C {devices/iopin.sym} -300 -180 0 0 {name=p2 lab=vdda}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vss}
