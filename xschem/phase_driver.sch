v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase_driver: sample -> sample_n -> clamp_n NAND -> ckb AND-OR-INVERT and its NMOS-only output stage -> ck NOR,
with the two-inverter non-overlap delays in the feedback paths (ck_delayed back to the ckb gate, ckb_delayed back to clamp_n and ck)} 0 -580 0 0 0.25 0.25 {}
T {SAMPLE INVERTER} 0 -290 0 0 0.2 0.2 {}
T {CLAMP_N NAND} 300 -360 0 0 0.2 0.2 {}
T {CKB AND-OR-INVERT} 860 -360 0 0 0.2 0.2 {}
T {CKB OUTPUT STAGE} 1480 -360 0 0 0.2 0.2 {}
T {CK NOR} 1980 -360 0 0 0.2 0.2 {}
T {NON-OVERLAP DELAYS} 2460 -360 0 0 0.2 0.2 {}
T {MSNP: sample inverter
pull-up, twice the
NMOS width} 130 -170 0 0 0.15 0.15 {}
T {MSNN: sample inverter
pull-down, minimum size} 130 60 0 0 0.15 0.15 {}
T {MCPA: clamp_n rises
on sample at once} 310 -140 0 0 0.15 0.15 {}
T {MCPB: clamp_n NAND pull-up
on delayed ckb} 480 -140 0 0 0.15 0.15 {}
T {MCNA: stacked
pull-down,
doubled width} 310 80 0 0 0.15 0.15 {}
T {MCNB: clamp_n falls a delay
after ckb rises} 480 240 0 0 0.15 0.15 {}
T {MBPA: AOI pull-up,
widened for the
three-high stack} 790 -190 0 0 0.15 0.15 {}
T {MBPB: AOI pull-up in
parallel with MBPA} 1260 -240 0 0 0.15 0.15 {}
T {MBPC: ckb rises only once delayed ck is low} 1060 -70 0 0 0.15 0.15 {}
T {MBNA: ckb falls once
clamp_n has risen} 1300 100 0 0 0.15 0.15 {}
T {MBNB: stacked with
MBNA, doubled width} 1300 240 0 0 0.15 0.15 {}
T {MBNC: keeps ckb low
while ck is high} 1050 240 0 0 0.15 0.15 {}
T {MLP: inverter for the
ckb pull-down gate} 1660 -290 0 0 0.15 0.15 {}
T {MLN: inverter
pull-down,
minimum size} 1680 240 0 0 0.15 0.15 {}
T {MUP: NMOS pull-up sets ckb
high at vdda - Vth to cut
M2S gate tunnelling (droop
4.7 -> 1.3 mV/ms at fast_hot)} 1470 -250 0 0 0.15 0.15 {}
T {MDN: ckb pull-down,
equal to MUP} 1480 110 0 0 0.15 0.15 {}
T {MKPA: NOR pull-up
stack, widened} 2120 -240 0 0 0.15 0.15 {}
T {MKPB: ck rises only
once delayed ckb
is low} 2170 -150 0 0 0.15 0.15 {}
T {MKNA: ck falls first, in
0.1 ns, which leaves less
M1S charge on the hold
(-0.039 mV of pedestal
against -0.054 at 1 ns)} 2260 100 0 0 0.15 0.15 {}
T {MKNB: holds ck low
while ckb is high} 2030 240 0 0 0.15 0.15 {}
T {MD1P: L = 2 um gives
about 1 ns a stage,
2.5 ns of non-overlap
for the pair} 2510 -170 0 0 0.15 0.15 {}
T {MD1N: long L
delay stage} 2510 60 0 0 0.15 0.15 {}
T {MD2P: second stage
restores polarity} 2710 -170 0 0 0.15 0.15 {}
T {MD2N: long L
delay stage} 2710 60 0 0 0.15 0.15 {}
T {MD3P: ckb delay from
the full-swing ckb} 2970 -170 0 0 0.15 0.15 {}
T {MD3N: long L
delay stage} 2970 60 0 0 0.15 0.15 {}
T {MD4P: second stage
restores polarity} 3170 -170 0 0 0.15 0.15 {}
T {MD4N: long L
delay stage} 3170 60 0 0 0.15 0.15 {}
N 120 -220 120 -250 {lab=vdda}
N 120 -250 120 -300 {lab=vdda}
N 120 170 120 200 {lab=vss}
N 120 200 120 230 {lab=vss}
N 80 -220 60 -220 {lab=sample}
N 60 -220 60 -20 {lab=sample}
N 60 -20 60 170 {lab=sample}
N 60 170 80 170 {lab=sample}
N 0 -20 60 -20 {lab=sample}
N 120 -190 120 -20 {lab=sample_n}
N 120 -20 120 140 {lab=sample_n}
N 120 -20 240 -20 {lab=sample_n}
N 240 -20 300 -20 {lab=sample_n}
N 240 -20 240 -400 {lab=sample_n}
N 240 -400 1940 -400 {lab=sample_n}
N 1940 -400 2320 -400 {lab=sample_n}
N 360 -220 360 -250 {lab=vdda}
N 580 -220 580 -250 {lab=vdda}
N 360 -250 360 -300 {lab=vdda}
N 580 -250 580 -300 {lab=vdda}
N 360 -300 470 -300 {lab=vdda}
N 470 -300 580 -300 {lab=vdda}
N 360 -190 360 -160 {lab=clamp_n}
N 360 -160 460 -160 {lab=clamp_n}
N 460 -160 580 -160 {lab=clamp_n}
N 580 -160 580 -190 {lab=clamp_n}
N 460 -160 460 -20 {lab=clamp_n}
N 460 -20 460 30 {lab=clamp_n}
N 460 -20 520 -20 {lab=clamp_n}
N 460 60 560 60 {lab=vss}
N 460 90 460 140 {lab=clamp_stack}
N 460 170 460 200 {lab=vss}
N 460 200 460 230 {lab=vss}
N 320 -220 300 -220 {lab=sample_n}
N 300 -220 300 -20 {lab=sample_n}
N 300 -20 300 60 {lab=sample_n}
N 300 60 420 60 {lab=sample_n}
N 420 170 400 170 {lab=ckb_delayed}
N 400 170 400 360 {lab=ckb_delayed}
N 620 -220 660 -220 {lab=ckb_delayed}
N 660 -220 660 360 {lab=ckb_delayed}
N 400 360 660 360 {lab=ckb_delayed}
N 660 360 1960 360 {lab=ckb_delayed}
N 1960 360 3280 360 {lab=ckb_delayed}
N 920 -220 920 -250 {lab=vdda}
N 1160 -220 1160 -250 {lab=vdda}
N 920 -250 920 -300 {lab=vdda}
N 1160 -250 1160 -300 {lab=vdda}
N 920 -300 1040 -300 {lab=vdda}
N 1040 -300 1160 -300 {lab=vdda}
N 880 -220 840 -220 {lab=sample}
N 1120 -220 1080 -220 {lab=clamp_n}
N 920 -190 920 -160 {lab=ckb_pull}
N 920 -160 1040 -160 {lab=ckb_pull}
N 1040 -160 1160 -160 {lab=ckb_pull}
N 1160 -160 1160 -190 {lab=ckb_pull}
N 1040 -140 1040 -160 {lab=ckb_pull}
N 1040 -110 1140 -110 {lab=vdda}
N 1040 -80 1040 -20 {lab=ckb_logic}
N 1040 -20 1040 140 {lab=ckb_logic}
N 1040 170 1040 200 {lab=vss}
N 1040 200 1040 230 {lab=vss}
N 760 -440 760 -110 {lab=ck_delayed}
N 760 -110 980 -110 {lab=ck_delayed}
N 980 -110 1000 -110 {lab=ck_delayed}
N 980 -110 980 170 {lab=ck_delayed}
N 980 170 1000 170 {lab=ck_delayed}
N 760 -440 2820 -440 {lab=ck_delayed}
N 1280 60 1380 60 {lab=vss}
N 1240 60 1200 60 {lab=sample}
N 1280 170 1280 200 {lab=vss}
N 1280 200 1280 230 {lab=vss}
N 1240 170 1200 170 {lab=clamp_n}
N 1280 90 1280 140 {lab=ckb_stack}
N 1040 -20 1280 -20 {lab=ckb_logic}
N 1280 -20 1280 30 {lab=ckb_logic}
N 1280 -20 1460 -20 {lab=ckb_logic}
N 1460 -20 1460 -110 {lab=ckb_logic}
N 1460 -110 1580 -110 {lab=ckb_logic}
N 1460 -20 1460 320 {lab=ckb_logic}
N 1460 320 1840 320 {lab=ckb_logic}
N 1840 320 2900 320 {lab=ckb_logic}
N 1620 -140 1620 -170 {lab=vdda}
N 1620 -110 1700 -110 {lab=vss}
N 1620 -80 1620 -20 {lab=ckb}
N 1620 -20 1620 30 {lab=ckb}
N 1620 -20 1680 -20 {lab=ckb}
N 1620 60 1620 90 {lab=vss}
N 1620 90 1620 120 {lab=vss}
N 1760 -220 1760 -250 {lab=vdda}
N 1760 -250 1760 -300 {lab=vdda}
N 1760 170 1760 200 {lab=vss}
N 1760 200 1760 230 {lab=vss}
N 1760 -190 1760 60 {lab=ckb_logic_n}
N 1760 60 1760 140 {lab=ckb_logic_n}
N 1760 60 1660 60 {lab=ckb_logic_n}
N 1800 -220 1840 -220 {lab=ckb_logic}
N 1840 -220 1840 170 {lab=ckb_logic}
N 1840 170 1800 170 {lab=ckb_logic}
N 1840 170 1840 320 {lab=ckb_logic}
N 2020 -220 2020 -250 {lab=vdda}
N 2020 -250 2020 -300 {lab=vdda}
N 2020 -190 2020 -140 {lab=ck_pull}
N 2020 -110 2120 -110 {lab=vdda}
N 2020 -80 2020 -20 {lab=ck}
N 2020 -20 2020 0 {lab=ck}
N 2020 0 2020 140 {lab=ck}
N 2020 -20 2060 -20 {lab=ck}
N 2020 170 2020 200 {lab=vss}
N 2020 200 2020 230 {lab=vss}
N 2240 30 2240 0 {lab=ck}
N 2240 0 2020 0 {lab=ck}
N 2240 60 2240 90 {lab=vss}
N 2240 90 2240 120 {lab=vss}
N 1980 -220 1940 -220 {lab=sample_n}
N 1940 -220 1940 -400 {lab=sample_n}
N 2280 60 2320 60 {lab=sample_n}
N 2320 60 2320 -400 {lab=sample_n}
N 1980 -110 1960 -110 {lab=ckb_delayed}
N 1960 -110 1960 170 {lab=ckb_delayed}
N 1960 170 1980 170 {lab=ckb_delayed}
N 1960 170 1960 360 {lab=ckb_delayed}
N 2500 -220 2500 -250 {lab=vdda}
N 2700 -220 2700 -250 {lab=vdda}
N 2500 -250 2500 -300 {lab=vdda}
N 2700 -250 2700 -300 {lab=vdda}
N 2500 -300 2600 -300 {lab=vdda}
N 2600 -300 2700 -300 {lab=vdda}
N 2500 170 2500 200 {lab=vss}
N 2700 170 2700 200 {lab=vss}
N 2500 200 2500 230 {lab=vss}
N 2700 200 2700 230 {lab=vss}
N 2500 230 2600 230 {lab=vss}
N 2600 230 2700 230 {lab=vss}
N 2460 -220 2420 -220 {lab=ck}
N 2420 -220 2420 -20 {lab=ck}
N 2420 -20 2420 170 {lab=ck}
N 2420 170 2460 170 {lab=ck}
N 2380 -20 2420 -20 {lab=ck}
N 2500 -190 2500 -20 {lab=ck_delay_mid}
N 2500 -20 2500 140 {lab=ck_delay_mid}
N 2500 -20 2620 -20 {lab=ck_delay_mid}
N 2660 -220 2620 -220 {lab=ck_delay_mid}
N 2620 -220 2620 -20 {lab=ck_delay_mid}
N 2620 -20 2620 170 {lab=ck_delay_mid}
N 2620 170 2660 170 {lab=ck_delay_mid}
N 2700 -190 2700 -20 {lab=ck_delayed}
N 2700 -20 2700 140 {lab=ck_delayed}
N 2700 -20 2820 -20 {lab=ck_delayed}
N 2820 -20 2820 -440 {lab=ck_delayed}
N 2960 -220 2960 -250 {lab=vdda}
N 3160 -220 3160 -250 {lab=vdda}
N 2960 -250 2960 -300 {lab=vdda}
N 3160 -250 3160 -300 {lab=vdda}
N 2960 -300 3060 -300 {lab=vdda}
N 3060 -300 3160 -300 {lab=vdda}
N 2960 170 2960 200 {lab=vss}
N 3160 170 3160 200 {lab=vss}
N 2960 200 2960 230 {lab=vss}
N 3160 200 3160 230 {lab=vss}
N 2960 230 3060 230 {lab=vss}
N 3060 230 3160 230 {lab=vss}
N 2920 -220 2900 -220 {lab=ckb_logic}
N 2900 -220 2900 170 {lab=ckb_logic}
N 2900 170 2920 170 {lab=ckb_logic}
N 2900 170 2900 320 {lab=ckb_logic}
N 2960 -190 2960 -20 {lab=ckb_delay_mid}
N 2960 -20 2960 140 {lab=ckb_delay_mid}
N 2960 -20 3080 -20 {lab=ckb_delay_mid}
N 3120 -220 3080 -220 {lab=ckb_delay_mid}
N 3080 -220 3080 -20 {lab=ckb_delay_mid}
N 3080 -20 3080 170 {lab=ckb_delay_mid}
N 3080 170 3120 170 {lab=ckb_delay_mid}
N 3160 -190 3160 -20 {lab=ckb_delayed}
N 3160 -20 3160 140 {lab=ckb_delayed}
N 3160 -20 3280 -20 {lab=ckb_delayed}
N 3280 -20 3280 360 {lab=ckb_delayed}
N 3380 -100 3460 -100 {lab=ck}
N 3380 -20 3460 -20 {lab=ckb}
N 3380 60 3460 60 {lab=clamp_n}
C {devices/iopin.sym} 0 -20 2 0 {name=p1 lab=sample}
C {devices/iopin.sym} 3460 -100 0 0 {name=p2 lab=ck}
C {devices/iopin.sym} 3460 -20 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} 3460 60 0 0 {name=p4 lab=clamp_n}
C {devices/iopin.sym} 120 -300 3 0 {name=p5 lab=vdda}
C {devices/iopin.sym} 120 230 1 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -220 0 0 {name=MSNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 170 0 0 {name=MSNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 -220 0 0 {name=MCPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -220 0 1 {name=MCPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 60 0 0 {name=MCNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 170 0 0 {name=MCNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -220 0 0 {name=MBPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -220 0 0 {name=MBPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -110 0 0 {name=MBPC
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 60 0 0 {name=MBNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 170 0 0 {name=MBNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 170 0 0 {name=MBNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -220 0 1 {name=MLP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 170 0 1 {name=MLN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -110 0 0 {name=MUP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 60 0 1 {name=MDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -220 0 0 {name=MKPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -110 0 0 {name=MKPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2260 60 0 1 {name=MKNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 170 0 0 {name=MKNB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 -220 0 0 {name=MD1P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 170 0 0 {name=MD1N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -220 0 0 {name=MD2P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 170 0 0 {name=MD2N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 -220 0 0 {name=MD3P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 170 0 0 {name=MD3N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -220 0 0 {name=MD4P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 170 0 0 {name=MD4N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 470 -300 1 0 {name=p100 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 520 -20 2 0 {name=p101 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 560 60 2 0 {name=p102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 230 3 0 {name=p103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -300 1 0 {name=p104 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 840 -220 0 0 {name=p105 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1080 -220 0 0 {name=p106 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 1140 -110 2 0 {name=p107 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1040 230 3 0 {name=p108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 60 2 0 {name=p109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 60 0 0 {name=p110 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1280 230 3 0 {name=p111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 170 0 0 {name=p112 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 1620 -170 1 0 {name=p113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1700 -110 2 0 {name=p114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -20 2 0 {name=p115 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1620 120 3 0 {name=p116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -300 1 0 {name=p117 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1760 230 3 0 {name=p118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -300 1 0 {name=p119 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2120 -110 2 0 {name=p120 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2060 -20 2 0 {name=p121 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 230 3 0 {name=p122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2240 120 3 0 {name=p123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2600 -300 1 0 {name=p124 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2600 230 3 0 {name=p125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=p126 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3060 -300 1 0 {name=p127 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3060 230 3 0 {name=p128 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 -100 0 0 {name=p129 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 3380 -20 0 0 {name=p130 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 3380 60 0 0 {name=p131 sig_type=std_logic lab=clamp_n}
C {devices/lab_wire.sym} 200 -20 0 0 {name=p140 sig_type=std_logic lab=sample_n}
C {devices/lab_wire.sym} 460 120 0 1 {name=p141 sig_type=std_logic lab=clamp_stack}
C {devices/lab_wire.sym} 1100 -160 0 0 {name=p142 sig_type=std_logic lab=ckb_pull}
C {devices/lab_wire.sym} 1180 -20 0 0 {name=p143 sig_type=std_logic lab=ckb_logic}
C {devices/lab_wire.sym} 1280 120 0 0 {name=p144 sig_type=std_logic lab=ckb_stack}
C {devices/lab_wire.sym} 1760 100 0 0 {name=p145 sig_type=std_logic lab=ckb_logic_n}
C {devices/lab_wire.sym} 2020 -160 0 1 {name=p146 sig_type=std_logic lab=ck_pull}
C {devices/lab_wire.sym} 2600 -20 0 0 {name=p147 sig_type=std_logic lab=ck_delay_mid}
C {devices/lab_wire.sym} 1300 -440 0 0 {name=p148 sig_type=std_logic lab=ck_delayed}
C {devices/lab_wire.sym} 3060 -20 0 0 {name=p149 sig_type=std_logic lab=ckb_delay_mid}
C {devices/lab_wire.sym} 1200 360 0 0 {name=p150 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_wire.sym} 1160 -400 0 0 {name=p151 sig_type=std_logic lab=sample_n}
C {devices/lab_wire.sym} 2200 320 0 0 {name=p152 sig_type=std_logic lab=ckb_logic}
