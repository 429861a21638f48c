v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SAMPLE INVERTER} -40 -100 0 0 0.3 0.3 {}
T {CLAMP_N NAND} 360 -100 0 0 0.3 0.3 {}
T {CKB AND-OR-INVERT} 760 -100 0 0 0.3 0.3 {}
T {CKB OUTPUT} 1160 -100 0 0 0.3 0.3 {}
T {CK NOR} 1560 -100 0 0 0.3 0.3 {}
T {NON-OVERLAP DELAYS} 1960 -100 0 0 0.3 0.3 {}
T {Typed out by phase_driver.py} -400 -300 0 0 0.3 0.3 {}
T {MSNP: sample inverter pull-up, twice the NMOS width} -60 45 0 0 0.16 0.16 {}
T {MSNN: sample inverter pull-down, minimum size} -60 295 0 0 0.16 0.16 {}
T {MCPA: clamp_n rises on sample at once} 340 45 0 0 0.16 0.16 {}
T {MCPB: clamp_n NAND pull-up on delayed ckb} 340 295 0 0 0.16 0.16 {}
T {MCNA: stacked pull-down, doubled width} 340 545 0 0 0.16 0.16 {}
T {MCNB: clamp_n falls a delay after ckb rises} 340 795 0 0 0.16 0.16 {}
T {MBPA: AOI pull-up, widened for the three-high stack} 740 45 0 0 0.16 0.16 {}
T {MBPB: AOI pull-up in parallel with MBPA} 740 295 0 0 0.16 0.16 {}
T {MBPC: ckb rises only once delayed ck is low} 740 545 0 0 0.16 0.16 {}
T {MBNA: ckb falls once clamp_n has risen} 740 795 0 0 0.16 0.16 {}
T {MBNB: stacked with MBNA, doubled width} 740 1045 0 0 0.16 0.16 {}
T {MBNC: keeps ckb low while ck is high} 740 1295 0 0 0.16 0.16 {}
T {MLP: inverter for the ckb pull-down gate} 1140 45 0 0 0.16 0.16 {}
T {MLN: inverter pull-down, minimum size} 1140 295 0 0 0.16 0.16 {}
T {MUP: NMOS pull-up sets ckb high at vdda - Vth to cut M2S gate tunnelling} 1140 545 0 0 0.16 0.16 {}
T {MDN: ckb pull-down, equal to MUP} 1140 795 0 0 0.16 0.16 {}
T {MKPA: NOR pull-up stack, widened} 1540 45 0 0 0.16 0.16 {}
T {MKPB: ck rises only once delayed ckb is low} 1540 295 0 0 0.16 0.16 {}
T {MKNA: ck falls first, in 0.1 ns, which leaves less M1S charge on the hold} 1540 545 0 0 0.16 0.16 {}
T {MKNB: holds ck low while ckb is high} 1540 795 0 0 0.16 0.16 {}
T {MD1P: long L gives about 1 ns a stage of non-overlap} 1940 45 0 0 0.16 0.16 {}
T {MD1N: long L delay stage} 1940 295 0 0 0.16 0.16 {}
T {MD2P: second stage restores polarity} 1940 545 0 0 0.16 0.16 {}
T {MD2N: long L delay stage} 1940 795 0 0 0.16 0.16 {}
T {MD3P: ckb delay from the full-swing ckb} 2340 45 0 0 0.16 0.16 {}
T {MD3N: long L delay stage} 2340 295 0 0 0.16 0.16 {}
T {MD4P: second stage restores polarity} 2340 545 0 0 0.16 0.16 {}
T {MD4N: long L delay stage} 2340 795 0 0 0.16 0.16 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=sample}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=ck}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=ckb}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=clamp_n}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSNP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=p100 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=p101 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 -30 0 1 {name=p102 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 0 0 1 {name=p103 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MSNN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 220 0 1 {name=p104 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} -20 250 0 0 {name=p105 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 280 0 1 {name=p106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 250 0 1 {name=p107 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MCPA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=p108 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 380 0 0 0 {name=p109 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 420 -30 0 1 {name=p110 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 0 0 1 {name=p111 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=MCPB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 280 0 1 {name=p112 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 380 250 0 0 {name=p113 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_pin.sym} 420 220 0 1 {name=p114 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 420 250 0 1 {name=p115 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MCNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 470 0 1 {name=p116 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 380 500 0 0 {name=p117 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 420 530 0 1 {name=p118 sig_type=std_logic lab=clamp_stack}
C {devices/lab_pin.sym} 420 500 0 1 {name=p119 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 750 0 0 {name=MCNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 720 0 1 {name=p120 sig_type=std_logic lab=clamp_stack}
C {devices/lab_pin.sym} 380 750 0 0 {name=p121 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_pin.sym} 420 780 0 1 {name=p122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 750 0 1 {name=p123 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MBPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=p124 sig_type=std_logic lab=ckb_pull}
C {devices/lab_pin.sym} 780 0 0 0 {name=p125 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 820 -30 0 1 {name=p126 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 0 0 1 {name=p127 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=MBPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 280 0 1 {name=p128 sig_type=std_logic lab=ckb_pull}
C {devices/lab_pin.sym} 780 250 0 0 {name=p129 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 820 220 0 1 {name=p130 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 820 250 0 1 {name=p131 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MBPC
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 530 0 1 {name=p132 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 780 500 0 0 {name=p133 sig_type=std_logic lab=ck_delayed}
C {devices/lab_pin.sym} 820 470 0 1 {name=p134 sig_type=std_logic lab=ckb_pull}
C {devices/lab_pin.sym} 820 500 0 1 {name=p135 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MBNA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 720 0 1 {name=p136 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 780 750 0 0 {name=p137 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 820 780 0 1 {name=p138 sig_type=std_logic lab=ckb_stack}
C {devices/lab_pin.sym} 820 750 0 1 {name=p139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MBNB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 970 0 1 {name=p140 sig_type=std_logic lab=ckb_stack}
C {devices/lab_pin.sym} 780 1000 0 0 {name=p141 sig_type=std_logic lab=clamp_n}
C {devices/lab_pin.sym} 820 1030 0 1 {name=p142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1000 0 1 {name=p143 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1250 0 0 {name=MBNC
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1220 0 1 {name=p144 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 780 1250 0 0 {name=p145 sig_type=std_logic lab=ck_delayed}
C {devices/lab_pin.sym} 820 1280 0 1 {name=p146 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1250 0 1 {name=p147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MLP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 30 0 1 {name=p148 sig_type=std_logic lab=ckb_logic_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=p149 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=p150 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 0 0 1 {name=p151 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MLN
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 220 0 1 {name=p152 sig_type=std_logic lab=ckb_logic_n}
C {devices/lab_pin.sym} 1180 250 0 0 {name=p153 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 1220 280 0 1 {name=p154 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 250 0 1 {name=p155 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MUP
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 1 {name=p156 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 500 0 0 {name=p157 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 1220 530 0 1 {name=p158 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1220 500 0 1 {name=p159 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=MDN
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 720 0 1 {name=p160 sig_type=std_logic lab=ckb}
C {devices/lab_pin.sym} 1180 750 0 0 {name=p161 sig_type=std_logic lab=ckb_logic_n}
C {devices/lab_pin.sym} 1220 780 0 1 {name=p162 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 750 0 1 {name=p163 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MKPA
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 30 0 1 {name=p164 sig_type=std_logic lab=ck_pull}
C {devices/lab_pin.sym} 1580 0 0 0 {name=p165 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=p166 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1620 0 0 1 {name=p167 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=MKPB
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 280 0 1 {name=p168 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1580 250 0 0 {name=p169 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_pin.sym} 1620 220 0 1 {name=p170 sig_type=std_logic lab=ck_pull}
C {devices/lab_pin.sym} 1620 250 0 1 {name=p171 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MKNA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 470 0 1 {name=p172 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1580 500 0 0 {name=p173 sig_type=std_logic lab=sample_n}
C {devices/lab_pin.sym} 1620 530 0 1 {name=p174 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 500 0 1 {name=p175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 750 0 0 {name=MKNB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 720 0 1 {name=p176 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 1580 750 0 0 {name=p177 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_pin.sym} 1620 780 0 1 {name=p178 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 750 0 1 {name=p179 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MD1P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 30 0 1 {name=p180 sig_type=std_logic lab=ck_delay_mid}
C {devices/lab_pin.sym} 1980 0 0 0 {name=p181 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=p182 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 0 0 1 {name=p183 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 250 0 0 {name=MD1N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 220 0 1 {name=p184 sig_type=std_logic lab=ck_delay_mid}
C {devices/lab_pin.sym} 1980 250 0 0 {name=p185 sig_type=std_logic lab=ck}
C {devices/lab_pin.sym} 2020 280 0 1 {name=p186 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 250 0 1 {name=p187 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MD2P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 530 0 1 {name=p188 sig_type=std_logic lab=ck_delayed}
C {devices/lab_pin.sym} 1980 500 0 0 {name=p189 sig_type=std_logic lab=ck_delay_mid}
C {devices/lab_pin.sym} 2020 470 0 1 {name=p190 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2020 500 0 1 {name=p191 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 750 0 0 {name=MD2N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 720 0 1 {name=p192 sig_type=std_logic lab=ck_delayed}
C {devices/lab_pin.sym} 1980 750 0 0 {name=p193 sig_type=std_logic lab=ck_delay_mid}
C {devices/lab_pin.sym} 2020 780 0 1 {name=p194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 750 0 1 {name=p195 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MD3P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 30 0 1 {name=p196 sig_type=std_logic lab=ckb_delay_mid}
C {devices/lab_pin.sym} 2380 0 0 0 {name=p197 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=p198 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2420 0 0 1 {name=p199 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 250 0 0 {name=MD3N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 220 0 1 {name=p200 sig_type=std_logic lab=ckb_delay_mid}
C {devices/lab_pin.sym} 2380 250 0 0 {name=p201 sig_type=std_logic lab=ckb_logic}
C {devices/lab_pin.sym} 2420 280 0 1 {name=p202 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 250 0 1 {name=p203 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MD4P
l=2u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 530 0 1 {name=p204 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_pin.sym} 2380 500 0 0 {name=p205 sig_type=std_logic lab=ckb_delay_mid}
C {devices/lab_pin.sym} 2420 470 0 1 {name=p206 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2420 500 0 1 {name=p207 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 750 0 0 {name=MD4N
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 720 0 1 {name=p208 sig_type=std_logic lab=ckb_delayed}
C {devices/lab_pin.sym} 2380 750 0 0 {name=p209 sig_type=std_logic lab=ckb_delay_mid}
C {devices/lab_pin.sym} 2420 780 0 1 {name=p210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 750 0 1 {name=p211 sig_type=std_logic lab=vss}
