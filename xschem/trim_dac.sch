v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 9-bit offset trim, two rppd dividers of vdda on a gated rail; trim_p steps through binary segments that each bit switches in or bypasses, trim_n sits at the mid-code level} -40 -760 0 0 0.3 0.3 {}
T {MEN_P, MEN_N1, MEN_N2: enable inverter on vdda;
enable is low asleep, so the PMOS never sees vddd,
and the stacked NMOS halves the asleep leakage} -200 -700 0 0 0.15 0.15 {}
T {MHEAD: gates the rail; L = 0.5 um leaks
0.3 nA at fast_hot, and its 2 kOhm is
0.2% of the dividers, common to both} 240 -660 0 0 0.15 0.15 {}
T {RTP, RBP and RTN, RBN: equal pairs of W = 0.5 um rppd, 1.5 MOhm a divider
(0.8 uA at 1.2 V); trim_p and trim_n are each near 0.25 x vdda, so
trim_p - trim_n is a resistor ratio of vdda and holds over temperature} 640 -470 0 0 0.15 0.15 {}
T {R8 to R0: W = 3 um rppd, 2^k x 235 Ohm; one step of 235 Ohm moves
trim_p by 0.141 mV at 1.2 V, so the 511 steps span 72 mV.
Each length includes the two 11.7 Ohm heads, so the binary ratios hold.
R8 is 2100 um2: with the kit's 1.7 %um rppd mismatch the step at the
mid code has a sigma of about 0.15 steps} 880 -300 0 0 0.15 0.15 {}
T {S1, S2: exactly one of each pair conducts the divider current,
so every code has nine on-switches in series. Both sources sit at
the lower node, for equal Vgs. Their resistance still moves with the
source voltage, which the code shifts by up to 50 mV: at W = 10 um
the mid-code step came out 0.11 steps short, so W = 40 um.
Off, the gate is at vss and the source near 0.27 V: no leakage} 880 -180 0 0 0.15 0.15 {}
T {RMID: the same device as R8,
so trim_n is trim_p at code 256} 1400 -310 0 0 0.15 0.15 {}
T {MD8 to MD0: nine on-switches equal
to S1 and S2, at the same source voltage,
so both dividers carry the same switch
resistance at every corner} 1400 -180 0 0 0.15 0.15 {}
N 0 -600 100 -600 {lab=vdda}
N 100 -600 220 -600 {lab=vdda}
N 100 -600 100 -550 {lab=vdda}
N 100 -550 100 -520 {lab=vdda}
N 100 -490 100 -480 {lab=enable_b}
N 100 -480 100 -470 {lab=enable_b}
N 100 -440 130 -440 {lab=vss}
N 100 -410 100 -390 {lab=enable_stack}
N 100 -360 100 -330 {lab=vss}
N 100 -330 100 -300 {lab=vss}
N 0 -300 100 -300 {lab=vss}
N 60 -520 60 -440 {lab=enable}
N 60 -440 60 -360 {lab=enable}
N 60 -440 -40 -440 {lab=enable}
N 100 -480 180 -480 {lab=enable_b}
N 180 -480 180 -560 {lab=enable_b}
N 220 -600 220 -590 {lab=vdda}
N 220 -590 220 -560 {lab=vdda}
N 220 -530 220 -500 {lab=rail}
N 220 -500 600 -500 {lab=rail}
N 600 -500 1220 -500 {lab=rail}
N 1220 -500 1300 -500 {lab=rail}
N 1300 -500 1500 -500 {lab=rail}
N 600 -500 600 -460 {lab=rail}
N 600 -400 600 -360 {lab=trim_p}
N 400 -360 600 -360 {lab=trim_p}
N 600 -360 800 -360 {lab=trim_p}
N 600 -360 600 -320 {lab=trim_p}
N 600 -260 600 -230 {lab=m8}
N 600 -200 630 -200 {lab=vss}
N 600 -170 600 -120 {lab=tap8}
N 800 -360 800 -270 {lab=trim_p}
N 800 -210 800 -120 {lab=tap8}
N 800 -240 830 -240 {lab=vss}
N 760 -240 720 -240 {lab=bit_b[8]}
N 560 -200 520 -200 {lab=bit[8]}
N 600 -120 800 -120 {lab=tap8}
N 600 -120 600 -80 {lab=tap8}
N 600 -20 600 10 {lab=m7}
N 600 40 630 40 {lab=vss}
N 600 70 600 120 {lab=tap7}
N 800 -120 800 -30 {lab=tap8}
N 800 30 800 120 {lab=tap7}
N 800 0 830 0 {lab=vss}
N 760 0 720 0 {lab=bit_b[7]}
N 560 40 520 40 {lab=bit[7]}
N 600 120 800 120 {lab=tap7}
N 600 120 600 160 {lab=tap7}
N 600 220 600 250 {lab=m6}
N 600 280 630 280 {lab=vss}
N 600 310 600 360 {lab=tap6}
N 800 120 800 210 {lab=tap7}
N 800 270 800 360 {lab=tap6}
N 800 240 830 240 {lab=vss}
N 760 240 720 240 {lab=bit_b[6]}
N 560 280 520 280 {lab=bit[6]}
N 600 360 800 360 {lab=tap6}
N 600 360 600 400 {lab=tap6}
N 600 460 600 490 {lab=m5}
N 600 520 630 520 {lab=vss}
N 600 550 600 600 {lab=tap5}
N 800 360 800 450 {lab=tap6}
N 800 510 800 600 {lab=tap5}
N 800 480 830 480 {lab=vss}
N 760 480 720 480 {lab=bit_b[5]}
N 560 520 520 520 {lab=bit[5]}
N 600 600 800 600 {lab=tap5}
N 600 600 600 640 {lab=tap5}
N 600 700 600 730 {lab=m4}
N 600 760 630 760 {lab=vss}
N 600 790 600 840 {lab=tap4}
N 800 600 800 690 {lab=tap5}
N 800 750 800 840 {lab=tap4}
N 800 720 830 720 {lab=vss}
N 760 720 720 720 {lab=bit_b[4]}
N 560 760 520 760 {lab=bit[4]}
N 600 840 800 840 {lab=tap4}
N 600 840 600 880 {lab=tap4}
N 600 940 600 970 {lab=m3}
N 600 1000 630 1000 {lab=vss}
N 600 1030 600 1080 {lab=tap3}
N 800 840 800 930 {lab=tap4}
N 800 990 800 1080 {lab=tap3}
N 800 960 830 960 {lab=vss}
N 760 960 720 960 {lab=bit_b[3]}
N 560 1000 520 1000 {lab=bit[3]}
N 600 1080 800 1080 {lab=tap3}
N 600 1080 600 1120 {lab=tap3}
N 600 1180 600 1210 {lab=m2}
N 600 1240 630 1240 {lab=vss}
N 600 1270 600 1320 {lab=tap2}
N 800 1080 800 1170 {lab=tap3}
N 800 1230 800 1320 {lab=tap2}
N 800 1200 830 1200 {lab=vss}
N 760 1200 720 1200 {lab=bit_b[2]}
N 560 1240 520 1240 {lab=bit[2]}
N 600 1320 800 1320 {lab=tap2}
N 600 1320 600 1360 {lab=tap2}
N 600 1420 600 1450 {lab=m1}
N 600 1480 630 1480 {lab=vss}
N 600 1510 600 1560 {lab=tap1}
N 800 1320 800 1410 {lab=tap2}
N 800 1470 800 1560 {lab=tap1}
N 800 1440 830 1440 {lab=vss}
N 760 1440 720 1440 {lab=bit_b[1]}
N 560 1480 520 1480 {lab=bit[1]}
N 600 1560 800 1560 {lab=tap1}
N 600 1560 600 1600 {lab=tap1}
N 600 1660 600 1690 {lab=m0}
N 600 1720 630 1720 {lab=vss}
N 600 1750 600 1800 {lab=tap0}
N 800 1560 800 1650 {lab=tap1}
N 800 1710 800 1800 {lab=tap0}
N 800 1680 830 1680 {lab=vss}
N 760 1680 720 1680 {lab=bit_b[0]}
N 560 1720 520 1720 {lab=bit[0]}
N 600 1800 800 1800 {lab=tap0}
N 600 1800 600 1840 {lab=tap0}
N 600 1900 600 1940 {lab=vss}
N 1300 -500 1300 -460 {lab=rail}
N 1300 -400 1300 -360 {lab=trim_n}
N 1300 -360 1500 -360 {lab=trim_n}
N 1300 -360 1300 -320 {lab=trim_n}
N 1300 -260 1300 -230 {lab=mid}
N 1300 -170 1300 -150 {lab=dummy8}
N 1300 -90 1300 -70 {lab=dummy7}
N 1300 -10 1300 10 {lab=dummy6}
N 1300 70 1300 90 {lab=dummy5}
N 1300 150 1300 170 {lab=dummy4}
N 1300 230 1300 250 {lab=dummy3}
N 1300 310 1300 330 {lab=dummy2}
N 1300 390 1300 410 {lab=dummy1}
N 1300 470 1300 510 {lab=low}
N 1300 570 1300 610 {lab=vss}
N 1220 -500 1220 -200 {lab=rail}
N 1220 -200 1220 -120 {lab=rail}
N 1220 -120 1220 -40 {lab=rail}
N 1220 -40 1220 40 {lab=rail}
N 1220 40 1220 120 {lab=rail}
N 1220 120 1220 200 {lab=rail}
N 1220 200 1220 280 {lab=rail}
N 1220 280 1220 360 {lab=rail}
N 1220 360 1220 440 {lab=rail}
N 1220 -200 1260 -200 {lab=rail}
N 1220 -120 1260 -120 {lab=rail}
N 1220 -40 1260 -40 {lab=rail}
N 1220 40 1260 40 {lab=rail}
N 1220 120 1260 120 {lab=rail}
N 1220 200 1260 200 {lab=rail}
N 1220 280 1260 280 {lab=rail}
N 1220 360 1260 360 {lab=rail}
N 1220 440 1260 440 {lab=rail}
N 1300 -200 1340 -200 {lab=vss}
N 1300 -120 1340 -120 {lab=vss}
N 1300 -40 1340 -40 {lab=vss}
N 1300 40 1340 40 {lab=vss}
N 1300 120 1340 120 {lab=vss}
N 1300 200 1340 200 {lab=vss}
N 1300 280 1340 280 {lab=vss}
N 1300 360 1340 360 {lab=vss}
N 1300 440 1340 440 {lab=vss}
N 1340 -200 1340 -120 {lab=vss}
N 1340 -120 1340 -40 {lab=vss}
N 1340 -40 1340 40 {lab=vss}
N 1340 40 1340 120 {lab=vss}
N 1340 120 1340 200 {lab=vss}
N 1340 200 1340 280 {lab=vss}
N 1340 280 1340 360 {lab=vss}
N 1340 360 1340 440 {lab=vss}
N 1340 440 1340 480 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -520 0 0 {name=MEN_P
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -440 0 0 {name=MEN_N1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -360 0 0 {name=MEN_N2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=MHEAD
l=0.5u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 600 -430 0 0 {name=RTP
w=0.5e-6
l=110.06e-6
model=rppd
body=vss
spiceprefix=X
b=19
m=1
}
C {sg13g2_pr/rppd.sym} 600 1870 0 0 {name=RBP
w=0.5e-6
l=102.24e-6
model=rppd
body=vss
spiceprefix=X
b=5
m=1
}
C {sg13g2_pr/rppd.sym} 600 -290 0 0 {name=R8
w=3e-6
l=84.08e-6
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {sg13g2_pr/rppd.sym} 600 -50 0 0 {name=R7
w=3e-6
l=84.48e-6
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {sg13g2_pr/rppd.sym} 600 190 0 0 {name=R6
w=3e-6
l=85.27e-6
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 600 430 0 0 {name=R5
w=3e-6
l=86.85e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 670 0 0 {name=R4
w=3e-6
l=43.29e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 910 0 0 {name=R3
w=3e-6
l=21.51e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 1150 0 0 {name=R2
w=3e-6
l=10.62e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 1390 0 0 {name=R1
w=3e-6
l=5.17e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 1630 0 0 {name=R0
w=3e-6
l=2.45e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -200 0 0 {name=S1_8
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -240 0 0 {name=S2_8
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 0 {name=S1_7
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=S2_7
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 280 0 0 {name=S1_6
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=S2_6
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=S1_5
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=S2_5
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 760 0 0 {name=S1_4
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=S2_4
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1000 0 0 {name=S1_3
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=S2_3
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1240 0 0 {name=S1_2
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=S2_2
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1480 0 0 {name=S1_1
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=S2_1
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1720 0 0 {name=S1_0
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1680 0 0 {name=S2_0
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1300 -430 0 0 {name=RTN
w=0.5e-6
l=110.06e-6
model=rppd
body=vss
spiceprefix=X
b=19
m=1
}
C {sg13g2_pr/rppd.sym} 1300 -290 0 0 {name=RMID
w=3e-6
l=84.08e-6
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MD8
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -120 0 0 {name=MD7
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -40 0 0 {name=MD6
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MD5
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 120 0 0 {name=MD4
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MD3
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 280 0 0 {name=MD2
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=MD1
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=MD0
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1300 540 0 0 {name=RBN
w=0.5e-6
l=102.24e-6
model=rppd
body=vss
spiceprefix=X
b=5
m=1
}
C {devices/ipin.sym} 360 -120 0 0 {name=p0 lab=bit[8:0]}
C {devices/ipin.sym} 360 -40 0 0 {name=p1 lab=bit_b[8:0]}
C {devices/ipin.sym} -40 -440 0 0 {name=p2 lab=enable}
C {devices/opin.sym} 400 -360 2 0 {name=p3 lab=trim_p}
C {devices/opin.sym} 1500 -360 0 0 {name=p4 lab=trim_n}
C {devices/opin.sym} 1500 -500 0 0 {name=p5 lab=rail}
C {devices/iopin.sym} 0 -600 2 0 {name=p6 lab=vdda}
C {devices/iopin.sym} 0 -300 2 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 130 -440 2 0 {name=l0 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l1 sig_type=std_logic lab=bit[8]}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l2 sig_type=std_logic lab=bit_b[8]}
C {devices/lab_pin.sym} 520 40 0 0 {name=l3 sig_type=std_logic lab=bit[7]}
C {devices/lab_pin.sym} 720 0 0 0 {name=l4 sig_type=std_logic lab=bit_b[7]}
C {devices/lab_pin.sym} 520 280 0 0 {name=l5 sig_type=std_logic lab=bit[6]}
C {devices/lab_pin.sym} 720 240 0 0 {name=l6 sig_type=std_logic lab=bit_b[6]}
C {devices/lab_pin.sym} 520 520 0 0 {name=l7 sig_type=std_logic lab=bit[5]}
C {devices/lab_pin.sym} 720 480 0 0 {name=l8 sig_type=std_logic lab=bit_b[5]}
C {devices/lab_pin.sym} 520 760 0 0 {name=l9 sig_type=std_logic lab=bit[4]}
C {devices/lab_pin.sym} 720 720 0 0 {name=l10 sig_type=std_logic lab=bit_b[4]}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l11 sig_type=std_logic lab=bit[3]}
C {devices/lab_pin.sym} 720 960 0 0 {name=l12 sig_type=std_logic lab=bit_b[3]}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l13 sig_type=std_logic lab=bit[2]}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l14 sig_type=std_logic lab=bit_b[2]}
C {devices/lab_pin.sym} 520 1480 0 0 {name=l15 sig_type=std_logic lab=bit[1]}
C {devices/lab_pin.sym} 720 1440 0 0 {name=l16 sig_type=std_logic lab=bit_b[1]}
C {devices/lab_pin.sym} 520 1720 0 0 {name=l17 sig_type=std_logic lab=bit[0]}
C {devices/lab_pin.sym} 720 1680 0 0 {name=l18 sig_type=std_logic lab=bit_b[0]}
C {devices/lab_pin.sym} 630 -200 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 -240 2 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 40 2 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 0 2 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 280 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 240 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 520 2 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 480 2 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 760 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 720 2 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 1000 2 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 960 2 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 1240 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 1200 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 1480 2 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 1440 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 630 1720 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 830 1680 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 1940 3 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 610 3 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 480 3 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 700 -120 0 0 {name=l40 sig_type=std_logic lab=tap8}
C {devices/lab_wire.sym} 700 120 0 0 {name=l41 sig_type=std_logic lab=tap7}
C {devices/lab_wire.sym} 700 360 0 0 {name=l42 sig_type=std_logic lab=tap6}
C {devices/lab_wire.sym} 700 600 0 0 {name=l43 sig_type=std_logic lab=tap5}
C {devices/lab_wire.sym} 700 840 0 0 {name=l44 sig_type=std_logic lab=tap4}
C {devices/lab_wire.sym} 700 1080 0 0 {name=l45 sig_type=std_logic lab=tap3}
C {devices/lab_wire.sym} 700 1320 0 0 {name=l46 sig_type=std_logic lab=tap2}
C {devices/lab_wire.sym} 700 1560 0 0 {name=l47 sig_type=std_logic lab=tap1}
C {devices/lab_wire.sym} 700 1800 0 0 {name=l48 sig_type=std_logic lab=tap0}
C {devices/lab_wire.sym} 160 -480 0 0 {name=l49 sig_type=std_logic lab=enable_b}
C {devices/lab_wire.sym} 1300 -245 0 1 {name=l50 sig_type=std_logic lab=mid}
C {devices/lab_wire.sym} 1300 490 0 1 {name=l51 sig_type=std_logic lab=low}
