v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {buffer_amplifier: two-stage Miller amplifier, PMOS input pair on a PMOS tail, cascoded NMOS mirror, sleep and start switches on hold_low} 40 -580 0 0 0.3 0.3 {}
T {MC1: half a bias unit
for the cascode bias} 150 -310 0 0 0.15 0.15 {}
T {MC2: W/L = 1/4 puts vcas one
Vdsat above a cascode Vgs} 160 -110 0 0 0.15 0.15 {}
T {MB2: PMOS bias diode, W/L = 4
for a low Vsd,sat in the tail} 340 -330 0 0 0.15 0.15 {}
T {MB1: one copy of the nbias
diode, about 2.5 uA} 340 -200 0 0 0.15 0.15 {}
T {MB3: holds pbias at vdda
while disabled} 620 -330 0 0 0.15 0.15 {}
T {MT: tail, 1x the bias diode} 1100 -420 0 0 0.15 0.15 {}
T {M1: input pair; 2 um2 of gate holds
the hold-node gate current to 2.3 pA
at fast_hot, for a 3.7 mV offset sigma} 560 -170 0 0 0.15 0.15 {}
T {M2: n-well on tail; L = 1 um for a lower
Vth and tail headroom at slow_cold} 1240 -190 0 0 0.15 0.15 {}
T {M3C: cascode, wide
for a small Vgs} 670 -100 0 0 0.15 0.15 {}
T {M4C: cascode lifts the first-stage gain past the short
NMOS gds: 68 to 71 dB against 52 to 55 dB without} 1250 -100 0 0 0.15 0.15 {}
T {M3: mirror at the current density of M5,
so first sits at mirror; W = 1.2 um leaves
M5 58 mV above Vdsat at fast_hot_low} 680 190 0 0 0.15 0.15 {}
T {M4: mirror output} 1210 130 0 0 0.15 0.15 {}
T {MS1: ties tail and the pair n-well to vss while asleep and during the start} 1240 -330 0 0 0.15 0.15 {}
T {MEN_P: enable inverter
on vdda} 1880 -290 0 0 0.15 0.15 {}
T {MEN_N: long L keeps
the asleep leakage low} 1880 -160 0 0 0.15 0.15 {}
T {MS3: ties first to nbias while asleep and during
the start, so M5 leaves it at its working bias} 1620 -70 0 0 0.15 0.15 {}
T {MS2: holds out at vss while asleep,
and below 0.1 V during the start} 1980 90 0 0 0.15 0.15 {}
T {M6: output load at 10x the tail, so the output slews
faster than the Miller loop and M5 never cuts off} 2200 -420 0 0 0.15 0.15 {}
T {M5: output NMOS, 20 fingers of M3
at 20x its current} 2120 210 0 0 0.15 0.15 {}
T {RZ: nulling resistor, about 11 kOhm, zero near the output pole} 1940 400 0 0 0.15 0.15 {}
T {CC: Miller capacitor, about 1.7 pF:
1.11 MHz GBW and 73 deg at slow_cold;
bottom plate on out} 2380 400 0 0 0.15 0.15 {}
T {START TIMER} 1480 440 0 0 0.2 0.2 {}
T {MDLY: 1/32 of the bias diode current,
about 50 nA into CDLY: out holds for 0.6 us
(fast_hot) to 1.6 us (slow_cold) after enable} 1300 580 0 0 0.15 0.15 {}
T {MDLYR: empties CDLY while asleep} 1300 720 0 0 0.15 0.15 {}
T {CDLY: 96 fF} 1680 700 0 0 0.15 0.15 {}
T {MHLP, MHLN: hold_low falls
once started passes the inverter threshold} 1880 650 0 0 0.15 0.15 {}
N 40 -480 100 -480 {lab=vdda}
N 100 -480 320 -480 {lab=vdda}
N 320 -480 600 -480 {lab=vdda}
N 600 -480 1000 -480 {lab=vdda}
N 1000 -480 2100 -480 {lab=vdda}
N 100 -400 100 -430 {lab=vdda}
N 100 -430 100 -480 {lab=vdda}
N 100 -370 100 -80 {lab=vcas}
N 100 -80 100 -50 {lab=vcas}
N 140 -20 140 -80 {lab=vcas}
N 140 -80 100 -80 {lab=vcas}
N 100 -20 100 10 {lab=vss}
N 100 10 100 60 {lab=vss}
N 100 60 40 60 {lab=vss}
N 140 -20 660 -20 {lab=vcas}
N 320 -400 320 -430 {lab=vdda}
N 320 -430 320 -480 {lab=vdda}
N 140 -400 200 -400 {lab=pbias}
N 200 -400 280 -400 {lab=pbias}
N 200 -400 200 -340 {lab=pbias}
N 200 -340 320 -340 {lab=pbias}
N 320 -370 320 -340 {lab=pbias}
N 320 -280 320 -340 {lab=pbias}
N 320 -250 320 -220 {lab=vss}
N 320 -220 320 -190 {lab=vss}
N 280 -250 220 -250 {lab=nbias}
N 320 -340 600 -340 {lab=pbias}
N 600 -340 940 -340 {lab=pbias}
N 940 -340 2040 -340 {lab=pbias}
N 600 -400 600 -430 {lab=vdda}
N 600 -430 600 -480 {lab=vdda}
N 600 -370 600 -340 {lab=pbias}
N 560 -400 520 -400 {lab=enable}
N 1000 -400 1000 -430 {lab=vdda}
N 1000 -430 1000 -480 {lab=vdda}
N 940 -340 940 -400 {lab=pbias}
N 940 -400 960 -400 {lab=pbias}
N 1000 -370 1000 -290 {lab=tail}
N 800 -210 800 -240 {lab=tail}
N 800 -240 800 -290 {lab=tail}
N 720 -210 760 -210 {lab=inn}
N 1200 -210 1200 -240 {lab=tail}
N 1200 -240 1200 -290 {lab=tail}
N 1240 -210 1280 -210 {lab=inp}
N 800 -290 1000 -290 {lab=tail}
N 1000 -290 1200 -290 {lab=tail}
N 1200 -290 1460 -290 {lab=tail}
N 1460 -260 1460 -230 {lab=vss}
N 1460 -230 1460 -200 {lab=vss}
N 1500 -260 1540 -260 {lab=hold_low}
N 800 -180 800 -120 {lab=mirror}
N 800 -120 800 -50 {lab=mirror}
N 800 -120 1000 -120 {lab=mirror}
N 1000 -120 1000 80 {lab=mirror}
N 1200 -180 1200 -120 {lab=first}
N 1200 -120 1200 -50 {lab=first}
N 1200 -120 1600 -120 {lab=first}
N 800 -20 930 -20 {lab=vss}
N 660 -20 760 -20 {lab=vcas}
N 1200 -20 1070 -20 {lab=vss}
N 1240 -20 1340 -20 {lab=vcas}
N 800 10 800 50 {lab=mirror_low}
N 1200 10 1200 50 {lab=first_low}
N 800 80 800 110 {lab=vss}
N 800 110 800 170 {lab=vss}
N 1200 80 1200 110 {lab=vss}
N 1200 110 1200 170 {lab=vss}
N 840 80 1000 80 {lab=mirror}
N 1000 80 1160 80 {lab=mirror}
N 800 170 1200 170 {lab=vss}
N 660 -20 660 230 {lab=vcas}
N 660 230 1340 230 {lab=vcas}
N 1340 230 1340 -20 {lab=vcas}
N 1600 -120 1600 -10 {lab=first}
N 1600 -10 1600 160 {lab=first}
N 1600 160 2060 160 {lab=first}
N 1600 160 1600 280 {lab=first}
N 1600 280 2200 280 {lab=first}
N 2200 280 2200 310 {lab=first}
N 2100 160 2100 190 {lab=vss}
N 2100 190 2100 220 {lab=vss}
N 2100 -400 2100 -430 {lab=vdda}
N 2100 -430 2100 -480 {lab=vdda}
N 2040 -340 2040 -400 {lab=pbias}
N 2040 -400 2060 -400 {lab=pbias}
N 2100 -370 2100 -10 {lab=out}
N 2100 -10 2100 60 {lab=out}
N 2100 60 2100 130 {lab=out}
N 2100 60 2360 60 {lab=out}
N 2360 60 2480 60 {lab=out}
N 2200 370 2360 370 {lab=zero}
N 2360 310 2360 60 {lab=out}
N 1740 10 1740 -10 {lab=first}
N 1740 -10 1600 -10 {lab=first}
N 1740 40 1700 40 {lab=vss}
N 1740 70 1740 100 {lab=nbias}
N 1960 10 1960 -10 {lab=out}
N 1960 -10 2100 -10 {lab=out}
N 1960 40 1960 70 {lab=vss}
N 1960 70 1960 90 {lab=vss}
N 1700 -260 1700 -290 {lab=vdda}
N 1700 -290 1700 -300 {lab=vdda}
N 1700 -300 1660 -300 {lab=vdda}
N 1700 -140 1700 -110 {lab=vss}
N 1700 -110 1700 -90 {lab=vss}
N 1700 -90 1740 -90 {lab=vss}
N 1700 -230 1700 -200 {lab=enable_b}
N 1700 -200 1700 -170 {lab=enable_b}
N 1660 -260 1640 -260 {lab=enable}
N 1640 -260 1640 -200 {lab=enable}
N 1640 -200 1640 -140 {lab=enable}
N 1640 -140 1660 -140 {lab=enable}
N 1640 -200 1620 -200 {lab=enable}
N 1700 -200 1740 -200 {lab=enable_b}
N 1860 -200 1860 -320 {lab=hold_low}
N 1860 -320 1540 -320 {lab=hold_low}
N 1540 -320 1540 -260 {lab=hold_low}
N 1860 -200 1860 40 {lab=hold_low}
N 1780 40 1860 40 {lab=hold_low}
N 1860 40 1920 40 {lab=hold_low}
N 1480 540 1520 540 {lab=pbias}
N 1560 480 1560 510 {lab=vdda}
N 1560 510 1560 540 {lab=vdda}
N 1560 570 1560 620 {lab=started}
N 1560 620 1560 650 {lab=started}
N 1480 680 1520 680 {lab=enable_b}
N 1560 680 1560 710 {lab=vss}
N 1560 710 1560 740 {lab=vss}
N 1560 620 1660 620 {lab=started}
N 1660 620 1660 630 {lab=started}
N 1660 690 1660 740 {lab=vss}
N 1660 620 1740 620 {lab=started}
N 1740 560 1740 620 {lab=started}
N 1740 620 1740 680 {lab=started}
N 1740 560 1760 560 {lab=started}
N 1740 680 1760 680 {lab=started}
N 1800 480 1800 530 {lab=vdda}
N 1800 530 1800 560 {lab=vdda}
N 1800 590 1800 620 {lab=hold_low}
N 1800 620 1800 650 {lab=hold_low}
N 1800 620 1860 620 {lab=hold_low}
N 1800 680 1800 710 {lab=vss}
N 1800 710 1800 740 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -260 0 0 {name=MEN_P
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -140 0 0 {name=MEN_N
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -250 0 0 {name=MB1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -400 0 0 {name=MB2
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -400 0 0 {name=MB3
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -400 0 0 {name=MT
l=1u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -210 0 0 {name=M1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -210 0 1 {name=M2
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 80 0 1 {name=M3
l=2u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 80 0 0 {name=M4
l=2u
w=1.2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -20 0 0 {name=M3C
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -20 0 1 {name=M4C
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -400 0 1 {name=MC1
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -20 0 1 {name=MC2
l=4u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 160 0 0 {name=M5
l=2u
w=24u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 -400 0 0 {name=M6
l=1u
w=40u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -260 0 1 {name=MS1
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 40 0 0 {name=MS2
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 40 0 1 {name=MS3
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2200 340 0 1 {name=RZ
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2360 340 2 1 {name=CC
model=cap_cmim
w=34e-6
l=34e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 540 0 0 {name=MDLY
l=6u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 680 0 0 {name=MDLYR
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1660 660 0 0 {name=CDLY
model=cap_cmim
w=8e-6
l=8e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 560 0 0 {name=MHLP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 680 0 0 {name=MHLN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/ipin.sym} 1280 -210 2 0 {name=p0 lab=inp}
C {devices/ipin.sym} 720 -210 0 0 {name=p1 lab=inn}
C {devices/opin.sym} 2480 60 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 220 -250 0 0 {name=p3 lab=nbias}
C {devices/ipin.sym} 1620 -200 0 0 {name=p4 lab=enable}
C {devices/iopin.sym} 40 -480 2 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 40 60 2 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} 320 -190 3 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l2 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1460 -200 3 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -20 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1070 -20 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 220 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 100 3 0 {name=l8 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1960 90 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -300 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1740 -90 2 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 400 -20 0 0 {name=l20 sig_type=std_logic lab=vcas}
C {devices/lab_wire.sym} 780 -340 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 1100 -290 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_wire.sym} 900 -120 0 0 {name=l23 sig_type=std_logic lab=mirror}
C {devices/lab_wire.sym} 1420 -120 0 0 {name=l24 sig_type=std_logic lab=first}
C {devices/lab_wire.sym} 800 30 0 0 {name=l25 sig_type=std_logic lab=mirror_low}
C {devices/lab_wire.sym} 1200 30 0 1 {name=l26 sig_type=std_logic lab=first_low}
C {devices/lab_wire.sym} 1860 -100 0 0 {name=l27 sig_type=std_logic lab=hold_low}
C {devices/lab_wire.sym} 2300 370 0 0 {name=l28 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1740 -200 2 0 {name=l31 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1480 680 0 0 {name=l34 sig_type=std_logic lab=enable_b}
C {devices/lab_pin.sym} 1560 480 1 0 {name=l35 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1800 480 1 0 {name=l36 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1560 740 3 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 740 3 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 740 3 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 620 2 0 {name=l40 sig_type=std_logic lab=hold_low}
C {devices/lab_wire.sym} 1600 620 0 0 {name=l41 sig_type=std_logic lab=started}
