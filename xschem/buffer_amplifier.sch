v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by buffer_amplifier.py} -300 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEN_P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 60 0 2 0 {name=l3 sig_type=std_logic lab=vdda}
N 20 0 60 0 {lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=enable}
T {enable inverter on vdda} -60 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MEN_N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 420 30 2 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 0 2 0 {name=l7 sig_type=std_logic lab=vss}
N 420 0 460 0 {lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 sig_type=std_logic lab=enable}
T {long L keeps the asleep leakage low} 340 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MB1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 820 30 2 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 2 0 {name=l11 sig_type=std_logic lab=vss}
N 820 0 860 0 {lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l12 sig_type=std_logic lab=nbias}
T {one copy of the nbias diode, about 2.5 uA} 740 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MB2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l15 sig_type=std_logic lab=vdda}
N 1220 0 1260 0 {lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=pbias}
T {PMOS bias diode, W/L = 4 for a low Vsd,sat in the tail} 1140 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MB3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 30 2 0 {name=l18 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1660 0 2 0 {name=l19 sig_type=std_logic lab=vdda}
N 1620 0 1660 0 {lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l20 sig_type=std_logic lab=enable}
T {holds pbias at vdda while disabled} 1540 45 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MT
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 230 2 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 60 200 2 0 {name=l23 sig_type=std_logic lab=vdda}
N 20 200 60 200 {lab=vdda}
C {devices/lab_pin.sym} -20 200 0 0 {name=l24 sig_type=std_logic lab=pbias}
T {tail, 1x the bias diode} -60 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 2 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 230 2 0 {name=l26 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 460 200 2 0 {name=l27 sig_type=std_logic lab=tail}
N 420 200 460 200 {lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l28 sig_type=std_logic lab=inn}
T {input pair, 2 um2 of gate holds the hold-node gate current to 2.3 pA at fast_hot} 340 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 2 0 {name=l29 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 230 2 0 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 860 200 2 0 {name=l31 sig_type=std_logic lab=tail}
N 820 200 860 200 {lab=tail}
C {devices/lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=inp}
T {n-well on tail, L = 1 um for a lower Vth and tail headroom at slow_cold} 740 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M3
l=2u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 2 0 {name=l33 sig_type=std_logic lab=mirror_low}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 200 2 0 {name=l35 sig_type=std_logic lab=vss}
N 1220 200 1260 200 {lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l36 sig_type=std_logic lab=mirror}
T {mirror at the current density of M5, so first sits at mirror} 1140 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M4
l=2u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 170 2 0 {name=l37 sig_type=std_logic lab=first_low}
C {devices/lab_pin.sym} 1620 230 2 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 200 2 0 {name=l39 sig_type=std_logic lab=vss}
N 1620 200 1660 200 {lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l40 sig_type=std_logic lab=mirror}
T {mirror output} 1540 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M3C
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 2 0 {name=l41 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 20 430 2 0 {name=l42 sig_type=std_logic lab=mirror_low}
C {devices/lab_pin.sym} 60 400 2 0 {name=l43 sig_type=std_logic lab=vss}
N 20 400 60 400 {lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 sig_type=std_logic lab=vcas}
T {cascode, wide for a small Vgs} -60 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M4C
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 2 0 {name=l45 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 420 430 2 0 {name=l46 sig_type=std_logic lab=first_low}
C {devices/lab_pin.sym} 460 400 2 0 {name=l47 sig_type=std_logic lab=vss}
N 420 400 460 400 {lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l48 sig_type=std_logic lab=vcas}
T {cascode lifts the first-stage gain past the short NMOS gds} 340 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MC1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 370 2 0 {name=l49 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 430 2 0 {name=l50 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 860 400 2 0 {name=l51 sig_type=std_logic lab=vdda}
N 820 400 860 400 {lab=vdda}
C {devices/lab_pin.sym} 780 400 0 0 {name=l52 sig_type=std_logic lab=pbias}
T {half a bias unit for the cascode bias} 740 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MC2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 2 0 {name=l53 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1220 430 2 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 400 2 0 {name=l55 sig_type=std_logic lab=vss}
N 1220 400 1260 400 {lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l56 sig_type=std_logic lab=vcas}
T {W/L = 1/4 puts vcas one Vdsat above a cascode Vgs} 1140 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M5
l=2u
w=14.4u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 370 2 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 430 2 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 400 2 0 {name=l59 sig_type=std_logic lab=vss}
N 1620 400 1660 400 {lab=vss}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l60 sig_type=std_logic lab=first}
T {output NMOS, 12 fingers of M3 at 12x its current} 1540 445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M6
l=1u
w=24u
ng=6
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 2 0 {name=l61 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 630 2 0 {name=l62 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 60 600 2 0 {name=l63 sig_type=std_logic lab=vdda}
N 20 600 60 600 {lab=vdda}
C {devices/lab_pin.sym} -20 600 0 0 {name=l64 sig_type=std_logic lab=pbias}
T {output load at 6x the tail, about 17 uA for gm2 near 330 uS} -60 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MS1
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 2 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 630 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 600 2 0 {name=l67 sig_type=std_logic lab=vss}
N 420 600 460 600 {lab=vss}
C {devices/lab_pin.sym} 380 600 0 0 {name=l68 sig_type=std_logic lab=enable_b}
T {ties tail and the pair n-well to vss while asleep} 340 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MS2
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 2 0 {name=l69 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 820 630 2 0 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 600 2 0 {name=l71 sig_type=std_logic lab=vss}
N 820 600 860 600 {lab=vss}
C {devices/lab_pin.sym} 780 600 0 0 {name=l72 sig_type=std_logic lab=enable_b}
T {pulls out to vss while asleep} 740 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MS3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 570 2 0 {name=l73 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 1220 630 2 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 600 2 0 {name=l75 sig_type=std_logic lab=vss}
N 1220 600 1260 600 {lab=vss}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l76 sig_type=std_logic lab=enable_b}
T {keeps M5 off while asleep and starts the wake from a known state} 1140 645 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RZ
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 770 2 0 {name=l77 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 0 830 2 0 {name=l78 sig_type=std_logic lab=zero}
T {nulling resistor, about 11 kOhm, zero near the output pole} -60 845 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 800 0 0 {name=CC
model=cap_cmim
w=34e-6
l=34e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 770 2 0 {name=l79 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 400 830 2 0 {name=l80 sig_type=std_logic lab=out}
T {Miller capacitor, about 1.7 pF for GBW above 1 MHz at slow_cold, bottom plate on out} 340 845 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 0 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -300 60 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -300 120 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -300 180 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} -300 240 0 0 {name=p4 lab=enable}
C {devices/iopin.sym} -300 300 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -300 360 0 0 {name=p6 lab=vss}
