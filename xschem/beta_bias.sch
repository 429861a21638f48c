v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta_bias: beta multiplier with rppd degeneration, series switch and pull-ups for sleep, capacitive start-up kick} 100 -500 0 0 0.3 0.3 {}
T {M4: mirror to the nbias diode;
L = 2 um as M3} 250 -300 0 0 0.15 0.15 {}
T {M3: PMOS diode; W/L = 2
leaves M2 0.4 V of Vds
at slow_cold} 620 -230 0 0 0.15 0.15 {}
T {MSW: cuts the M2 leg when disabled;
short L leaks least} 300 -140 0 0 0.15 0.15 {}
T {M1: nbias diode, about 2.5 uA;
W and L set by the buffer mirrors} 60 110 0 0 0.15 0.15 {}
T {M2: four M1 fingers, K = 4} 620 110 0 0 0.15 0.15 {}
T {R1: rppd, about 33 kOhm: 2.4 uA in each leg at typical, 1.4 to 3.6 uA over the corners} 620 240 0 0 0.15 0.15 {}
T {MPU: holds pbias at vdda when disabled} 1020 -370 0 0 0.15 0.15 {}
T {MST: start-up injector
from pbias into nbias} 760 -140 0 0 0.15 0.15 {}
T {C1: about 54 fF, far above the kick node's
own few fF, so the enable edge or the supply
ramp lifts kick past threshold} 1020 0 0 0 0.15 0.15 {}
T {MDET: discharges kick once
nbias runs; long L for a
low threshold} 1220 -60 0 0 0.15 0.15 {}
T {MCLR: holds kick at vss
while disabled} 1380 -20 0 0 0.15 0.15 {}
T {MPD: pulls nbias to vss when disabled;
short L leaks least} 1680 50 0 0 0.15 0.15 {}
T {MI1P: enable inverter on vdda} 1960 -350 0 0 0.15 0.15 {}
T {MI2P: second inverter, drives the kick capacitor} 1960 -320 0 0 0.15 0.15 {}
T {MI1N: off while disabled; minimum size for leakage} 1960 -190 0 0 0.15 0.15 {}
T {MI2N: weak on purpose (L = 2 um): enabled falls slowly,
so C1 cannot pull kick far below vss (41 mV)} 1960 -160 0 0 0.15 0.15 {}
N 100 -400 200 -400 {lab=vdda}
N 200 -400 600 -400 {lab=vdda}
N 600 -400 880 -400 {lab=vdda}
N 880 -400 1620 -400 {lab=vdda}
N 1620 -400 1820 -400 {lab=vdda}
N 200 -320 200 -350 {lab=vdda}
N 200 -350 200 -400 {lab=vdda}
N 600 -320 600 -350 {lab=vdda}
N 600 -350 600 -400 {lab=vdda}
N 240 -320 520 -320 {lab=pbias}
N 520 -320 560 -320 {lab=pbias}
N 520 -320 520 -270 {lab=pbias}
N 520 -270 600 -270 {lab=pbias}
N 600 -290 600 -270 {lab=pbias}
N 600 -270 600 -240 {lab=pbias}
N 600 -240 600 -90 {lab=pbias}
N 600 -240 880 -240 {lab=pbias}
N 200 -290 200 -140 {lab=nbias}
N 200 -140 200 0 {lab=nbias}
N 200 0 200 30 {lab=nbias}
N 200 -140 100 -140 {lab=nbias}
N 200 60 200 90 {lab=vss}
N 200 90 200 210 {lab=vss}
N 240 60 280 60 {lab=nbias}
N 280 60 560 60 {lab=nbias}
N 280 60 280 0 {lab=nbias}
N 280 0 200 0 {lab=nbias}
N 600 -60 480 -60 {lab=vss}
N 600 -30 600 30 {lab=switched_drain}
N 640 -60 1000 -60 {lab=enabled}
N 600 60 720 60 {lab=vss}
N 600 90 600 150 {lab=resistor_top}
N 100 210 200 210 {lab=vss}
N 200 210 600 210 {lab=vss}
N 880 -320 880 -350 {lab=vdda}
N 880 -350 880 -400 {lab=vdda}
N 880 -290 880 -240 {lab=pbias}
N 920 -320 1000 -320 {lab=enabled}
N 880 -220 880 -240 {lab=pbias}
N 880 -190 780 -190 {lab=vss}
N 880 -160 880 -140 {lab=nbias}
N 920 -190 1100 -190 {lab=kick}
N 1000 -320 1000 -280 {lab=enabled}
N 1000 -280 1000 -60 {lab=enabled}
N 1100 -260 1100 -280 {lab=enabled}
N 1100 -200 1100 -190 {lab=kick}
N 1000 -280 1100 -280 {lab=enabled}
N 1100 -280 1620 -280 {lab=enabled}
N 1100 -190 1200 -190 {lab=kick}
N 1200 -190 1440 -190 {lab=kick}
N 1200 -150 1200 -190 {lab=kick}
N 1200 -120 1200 -90 {lab=vss}
N 1200 -90 1200 -70 {lab=vss}
N 1160 -120 1120 -120 {lab=nbias}
N 1440 -150 1440 -190 {lab=kick}
N 1440 -120 1440 -90 {lab=vss}
N 1440 -90 1440 -70 {lab=vss}
N 1620 -320 1620 -350 {lab=vdda}
N 1620 -350 1620 -400 {lab=vdda}
N 1620 -290 1620 -280 {lab=enabled}
N 1620 -280 1620 -190 {lab=enabled}
N 1620 -160 1620 -130 {lab=vss}
N 1620 -130 1620 -110 {lab=vss}
N 1820 -320 1820 -350 {lab=vdda}
N 1820 -350 1820 -400 {lab=vdda}
N 1820 -290 1820 -240 {lab=disabled}
N 1820 -240 1820 -190 {lab=disabled}
N 1820 -160 1820 -130 {lab=vss}
N 1820 -130 1820 -110 {lab=vss}
N 1820 -240 1700 -240 {lab=disabled}
N 1660 -320 1700 -320 {lab=disabled}
N 1700 -320 1700 -240 {lab=disabled}
N 1700 -240 1700 -160 {lab=disabled}
N 1700 -160 1660 -160 {lab=disabled}
N 1700 -160 1700 -40 {lab=disabled}
N 1700 -40 1660 -40 {lab=disabled}
N 1660 -40 1500 -40 {lab=disabled}
N 1500 -40 1500 -120 {lab=disabled}
N 1500 -120 1480 -120 {lab=disabled}
N 1860 -320 1900 -320 {lab=enable}
N 1900 -320 1900 -240 {lab=enable}
N 1900 -240 1900 -160 {lab=enable}
N 1900 -160 1860 -160 {lab=enable}
N 1900 -240 2240 -240 {lab=enable}
N 1660 -40 1660 40 {lab=disabled}
N 1660 40 1640 40 {lab=disabled}
N 1600 10 1600 -10 {lab=nbias}
N 1600 -10 1560 -10 {lab=nbias}
N 1600 40 1600 70 {lab=vss}
N 1600 70 1600 90 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 -320 0 1 {name=M4
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -320 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 1 {name=M1
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -60 0 1 {name=MSW
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 60 0 0 {name=M2
l=2u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -320 0 1 {name=MPU
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 40 0 1 {name=MPD
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -320 0 1 {name=MI1P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -160 0 1 {name=MI1N
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 -320 0 1 {name=MI2P
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -160 0 1 {name=MI2N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -190 0 1 {name=MST
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -120 0 0 {name=MDET
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -120 0 1 {name=MCLR
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 600 180 0 0 {name=R1
w=0.5e-6
l=65e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 1100 -230 0 0 {name=C1
model=cap_cmim
w=6e-6
l=6e-6
m=1
spiceprefix=X
}
C {devices/ipin.sym} 2240 -240 2 0 {name=p0 lab=enable}
C {devices/iopin.sym} 100 -140 2 0 {name=p1 lab=nbias}
C {devices/iopin.sym} 100 -400 2 0 {name=p2 lab=vdda}
C {devices/iopin.sym} 100 210 2 0 {name=p3 lab=vss}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 60 2 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -190 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -140 3 0 {name=l4 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1200 -70 3 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1440 -70 3 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -110 3 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -110 3 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -10 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1600 90 3 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 720 -240 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {devices/lab_wire.sym} 600 0 0 1 {name=l21 sig_type=std_logic lab=switched_drain}
C {devices/lab_wire.sym} 600 120 0 0 {name=l22 sig_type=std_logic lab=resistor_top}
C {devices/lab_wire.sym} 1340 -190 0 0 {name=l23 sig_type=std_logic lab=kick}
C {devices/lab_wire.sym} 1380 -280 0 0 {name=l24 sig_type=std_logic lab=enabled}
C {devices/lab_wire.sym} 1790 -240 0 0 {name=l25 sig_type=std_logic lab=disabled}
