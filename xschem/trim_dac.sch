v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac: 9-bit offset trim, two rppd dividers on a reference rail that follows neither vdda nor temperature; each bit moves its binary segment from above trim_p to below it, so a divider keeps its total at every code; trim_n sits at the mid-code level} -40 -760 0 0 0.3 0.3 {}
T {MEN_P, MEN_N1, MEN_N2: enable inverter on vdda;
enable is low asleep, so the PMOS never sees vddd,
and the stacked NMOS halves the asleep leakage} -200 -700 0 0 0.15 0.15 {}
T {MHEAD: gates the rail for the shifters, the reference,
the followers and the dummy switches' gates; L = 0.5 um
leaks 0.3 nA at fast_hot, and its 2 kOhm drops under 10 mV} 240 -660 0 0 0.15 0.15 {}
T {RTP, RBP and RTN, RBN: W = 0.5 um rppd, 246 and 320 kOhm; with the
511 steps each divider is 0.745 MOhm at every code (0.48 uA at typical).
trim_p and trim_n sit near 0.55 x ref, so trim_p - trim_n is a
resistor ratio of ref, and every switch source stays above 0.13 V,
where the off switches leak little} 2660 1850 0 0 0.15 0.15 {}
T {R8 to R0 below trim_p and U8 to U0 above it: W = 3 um rppd, 2^k x 350 Ohm.
A set bit switches its R segment in and bypasses its U twin, so the divider's
total, and the load on MFP, stay the same at every code and the steps are equal.
With one segment chain and a shared ref, ref moved by 5% across the code.
One step moves trim_p by 0.167 mV at typical and the 511 steps span -42.9 to +42.6 mV.
Each length includes the two 11.7 Ohm heads, so the binary ratios hold.
R8 and U8 are 2960 um2 each: with the kit's 1.7 %um rppd mismatch the step
at the mid code has a sigma of about 0.18 steps} 880 -300 0 0 0.15 0.15 {}
T {S1, S2 and SU1, SU2: exactly one of each pair conducts the divider current,
so every code has eighteen on-switches in series. Both sources sit at
the lower node, for equal Vgs. Their resistance still moves with the
source voltage: at W = 10 um the mid-code step came out 0.11 steps short
of a 235 Ohm step, about 0.15 of a 350 Ohm step at W = 5 um.
W = 5 um, because the on-switches tunnel gate current into the dividers
(0.6 nA each at fast_hot 1.32 V, 2.5 nA at 20 um) and it grows with vdda.
At ff, trim_p - trim_n at code 256 moves -0.16 mV from 27 C and 1.2 V
to 85 C and 1.32 V, -0.08 mV at the output} 880 -180 0 0 0.15 0.15 {}
T {RMID, RUMID: RMID is the same device as R8
and RUMID is 255 steps in one device,
so trim_n is trim_p at code 256} 1700 -300 0 0 0.15 0.15 {}
T {REFERENCE} 1600 -1200 0 0 0.2 0.2 {}
T {CREF, CREFP, CREFN: 0.15 pF on the core and on each
follower output; they steady the supply-ramped operating
point, which diverged in fast_hot samples without them}
T {MFP, MFN: one follower per divider, so trim_n hangs
on its own source and no code of trim_p reaches it;
a shared node moved trim_n by up to 8e-5 with the code.
2 um / 4 um at the divider's 0.48 uA keeps their Vgs near
Vgs(MRD2); their mismatch is trimmed out with the rest} 2380 -1260 0 0 0.15 0.15 {} 2100 -560 0 0 0.15 0.15 {}
T {MRN, MRNC: self-cascoded copy of nbias, 0.37 uA
at typical. MRN's drain sits near 0.1 V for every vdda,
so the copy moves 1.4% from 1.08 to 1.32 V, most of it
the bias's own; a single 2 um device moved 10%} 1080 -840 0 0 0.15 0.15 {}
T {MRP, MRPC and MRO, MROC: self-cascoded PMOS
mirror on the gated rail, 1 : 12, with long bottom
devices so the ratio holds over temperature;
0.7 uA into the core at typical; with the dividers
the reference draws 2.0 uA at typical, 3.0 uA at fast_hot} 2420 -1000 0 0 0.15 0.15 {}
T {RP, MRD2, MRD: core = I x RP + Vgs(MRD2) + Vgs(MRD), and the
followers take about Vgs(MRD2) back off, so ref_p and ref_n are
near Vgs(MRD) + I x RP. MRD runs in weak inversion and its Vgs
falls with temperature, while the drop on RP (130 kOhm) rises
with the PTAT current. At RP = 10 x 25 um, trim_p - trim_n moves
within 1.1% from -40 to 85 C at tt, 2.2% at ss and 0.4% at ff,
and within 3.0% from 1.08 to 1.32 V. ref is 0.35 V at typical,
0.39 V at ss and 0.33 V at ff.
Asleep nbias and the rail are low, so nothing flows} 2220 -780 0 0 0.15 0.15 {}
T {MD8 to MD0 and MDU8 to MDU0: eighteen
on-switches equal to S1 and S2, MD below RMID
and MDU at trim_n, near the sources of the
on-switches at code 256, so both dividers carry
the same switch resistance and gate current} 1700 -220 0 0 0.15 0.15 {}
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
N 220 -500 1220 -500 {lab=rail}
N 1220 -500 1500 -500 {lab=rail}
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
N 1800 -1040 2000 -1040 {lab=rail}
N 1800 -1040 1800 -1010 {lab=rail}
N 2000 -1040 2000 -1010 {lab=rail}
N 1800 -980 1840 -980 {lab=vdda}
N 1800 -950 1800 -930 {lab=pmid}
N 1800 -900 1840 -900 {lab=vdda}
N 1800 -870 1800 -850 {lab=pgate}
N 1800 -850 1800 -830 {lab=pgate}
N 1760 -980 1720 -980 {lab=pgate}
N 1720 -980 1720 -900 {lab=pgate}
N 1760 -900 1720 -900 {lab=pgate}
N 1720 -900 1720 -850 {lab=pgate}
N 1720 -850 1800 -850 {lab=pgate}
N 1800 -850 1940 -850 {lab=pgate}
N 1940 -850 1940 -900 {lab=pgate}
N 1940 -900 1960 -900 {lab=pgate}
N 1940 -900 1940 -980 {lab=pgate}
N 1940 -980 1960 -980 {lab=pgate}
N 1800 -800 1840 -800 {lab=vss}
N 1800 -770 1800 -750 {lab=nmid}
N 1800 -720 1840 -720 {lab=vss}
N 1800 -690 1800 -660 {lab=vss}
N 1760 -800 1740 -800 {lab=nbias}
N 1740 -800 1740 -760 {lab=nbias}
N 1740 -760 1740 -720 {lab=nbias}
N 1740 -720 1760 -720 {lab=nbias}
N 1740 -760 1700 -760 {lab=nbias}
N 2000 -980 2040 -980 {lab=vdda}
N 2000 -950 2000 -930 {lab=omid}
N 2000 -900 2040 -900 {lab=vdda}
N 2000 -870 2000 -840 {lab=core}
N 2000 -840 2000 -820 {lab=core}
N 2000 -840 2100 -840 {lab=core}
N 2100 -840 2160 -840 {lab=core}
N 2160 -840 2160 -1200 {lab=core}
N 2060 -1200 2160 -1200 {lab=core}
N 2160 -1200 2260 -1200 {lab=core}
N 2020 -1230 2020 -1260 {lab=rail}
N 2020 -1170 2020 -1140 {lab=ref_n}
N 2020 -1200 1990 -1200 {lab=vss}
N 2300 -1230 2300 -1260 {lab=rail}
N 2300 -1170 2300 -1140 {lab=ref_p}
N 2300 -1200 2330 -1200 {lab=vss}
N 2300 -1140 2300 -1100 {lab=ref_p}
N 2300 -1040 2300 -1020 {lab=vss}
N 2020 -1140 1900 -1140 {lab=ref_n}
N 1900 -1080 1900 -1060 {lab=vss}
N 2100 -780 2100 -760 {lab=vss}
N 2000 -760 2000 -745 {lab=foot}
N 2000 -745 2000 -730 {lab=foot}
N 2000 -745 1940 -745 {lab=foot}
N 1940 -745 1940 -700 {lab=foot}
N 1940 -700 1960 -700 {lab=foot}
N 2000 -700 2040 -700 {lab=vss}
N 2000 -670 2000 -650 {lab=foot2}
N 2000 -650 2000 -630 {lab=foot2}
N 2000 -650 1940 -650 {lab=foot2}
N 1940 -650 1940 -600 {lab=foot2}
N 1940 -600 1960 -600 {lab=foot2}
N 2000 -600 2040 -600 {lab=vss}
N 2000 -570 2000 -540 {lab=vss}
N 2000 -1040 2040 -1040 {lab=rail}
N 1300 -360 1500 -360 {lab=trim_n}
N 800 -360 800 -380 {lab=trim_p}
N 800 -380 2600 -380 {lab=trim_p}
N 2600 -380 2600 -360 {lab=trim_p}
N 2600 -360 2800 -360 {lab=trim_p}
N 2600 -360 2600 -330 {lab=trim_p}
N 2600 -300 2630 -300 {lab=vss}
N 2560 -300 2520 -300 {lab=bit_b[8]}
N 2600 -270 2600 -240 {lab=um8}
N 2600 -180 2600 -120 {lab=utap8}
N 2800 -360 2800 -270 {lab=trim_p}
N 2800 -210 2800 -120 {lab=utap8}
N 2800 -240 2830 -240 {lab=vss}
N 2760 -240 2720 -240 {lab=bit[8]}
N 2600 -120 2800 -120 {lab=utap8}
N 2600 -120 2600 -90 {lab=utap8}
N 2600 -60 2630 -60 {lab=vss}
N 2560 -60 2520 -60 {lab=bit_b[7]}
N 2600 -30 2600 0 {lab=um7}
N 2600 60 2600 120 {lab=utap7}
N 2800 -120 2800 -30 {lab=utap8}
N 2800 30 2800 120 {lab=utap7}
N 2800 0 2830 0 {lab=vss}
N 2760 0 2720 0 {lab=bit[7]}
N 2600 120 2800 120 {lab=utap7}
N 2600 120 2600 150 {lab=utap7}
N 2600 180 2630 180 {lab=vss}
N 2560 180 2520 180 {lab=bit_b[6]}
N 2600 210 2600 240 {lab=um6}
N 2600 300 2600 360 {lab=utap6}
N 2800 120 2800 210 {lab=utap7}
N 2800 270 2800 360 {lab=utap6}
N 2800 240 2830 240 {lab=vss}
N 2760 240 2720 240 {lab=bit[6]}
N 2600 360 2800 360 {lab=utap6}
N 2600 360 2600 390 {lab=utap6}
N 2600 420 2630 420 {lab=vss}
N 2560 420 2520 420 {lab=bit_b[5]}
N 2600 450 2600 480 {lab=um5}
N 2600 540 2600 600 {lab=utap5}
N 2800 360 2800 450 {lab=utap6}
N 2800 510 2800 600 {lab=utap5}
N 2800 480 2830 480 {lab=vss}
N 2760 480 2720 480 {lab=bit[5]}
N 2600 600 2800 600 {lab=utap5}
N 2600 600 2600 630 {lab=utap5}
N 2600 660 2630 660 {lab=vss}
N 2560 660 2520 660 {lab=bit_b[4]}
N 2600 690 2600 720 {lab=um4}
N 2600 780 2600 840 {lab=utap4}
N 2800 600 2800 690 {lab=utap5}
N 2800 750 2800 840 {lab=utap4}
N 2800 720 2830 720 {lab=vss}
N 2760 720 2720 720 {lab=bit[4]}
N 2600 840 2800 840 {lab=utap4}
N 2600 840 2600 870 {lab=utap4}
N 2600 900 2630 900 {lab=vss}
N 2560 900 2520 900 {lab=bit_b[3]}
N 2600 930 2600 960 {lab=um3}
N 2600 1020 2600 1080 {lab=utap3}
N 2800 840 2800 930 {lab=utap4}
N 2800 990 2800 1080 {lab=utap3}
N 2800 960 2830 960 {lab=vss}
N 2760 960 2720 960 {lab=bit[3]}
N 2600 1080 2800 1080 {lab=utap3}
N 2600 1080 2600 1110 {lab=utap3}
N 2600 1140 2630 1140 {lab=vss}
N 2560 1140 2520 1140 {lab=bit_b[2]}
N 2600 1170 2600 1200 {lab=um2}
N 2600 1260 2600 1320 {lab=utap2}
N 2800 1080 2800 1170 {lab=utap3}
N 2800 1230 2800 1320 {lab=utap2}
N 2800 1200 2830 1200 {lab=vss}
N 2760 1200 2720 1200 {lab=bit[2]}
N 2600 1320 2800 1320 {lab=utap2}
N 2600 1320 2600 1350 {lab=utap2}
N 2600 1380 2630 1380 {lab=vss}
N 2560 1380 2520 1380 {lab=bit_b[1]}
N 2600 1410 2600 1440 {lab=um1}
N 2600 1500 2600 1560 {lab=utap1}
N 2800 1320 2800 1410 {lab=utap2}
N 2800 1470 2800 1560 {lab=utap1}
N 2800 1440 2830 1440 {lab=vss}
N 2760 1440 2720 1440 {lab=bit[1]}
N 2600 1560 2800 1560 {lab=utap1}
N 2600 1560 2600 1590 {lab=utap1}
N 2600 1620 2630 1620 {lab=vss}
N 2560 1620 2520 1620 {lab=bit_b[0]}
N 2600 1650 2600 1680 {lab=um0}
N 2600 1740 2600 1800 {lab=utap0}
N 2800 1560 2800 1650 {lab=utap1}
N 2800 1710 2800 1800 {lab=utap0}
N 2800 1680 2830 1680 {lab=vss}
N 2760 1680 2720 1680 {lab=bit[0]}
N 2600 1800 2800 1800 {lab=utap0}
N 2600 1800 2600 1840 {lab=utap0}
N 2600 1900 2600 1940 {lab=ref_p}
N 1500 -360 1600 -360 {lab=trim_n}
N 1600 -360 1700 -360 {lab=trim_n}
N 1600 -360 1600 -320 {lab=trim_n}
N 1600 -260 1600 -240 {lab=udummy8}
N 1600 -180 1600 -160 {lab=udummy7}
N 1600 -100 1600 -80 {lab=udummy6}
N 1600 -20 1600 0 {lab=udummy5}
N 1600 60 1600 80 {lab=udummy4}
N 1600 140 1600 160 {lab=udummy3}
N 1600 220 1600 240 {lab=udummy2}
N 1600 300 1600 320 {lab=udummy1}
N 1600 380 1600 420 {lab=upper_mid}
N 1600 480 1600 530 {lab=upper_low}
N 1600 590 1600 620 {lab=ref_n}
N 1540 -290 1560 -290 {lab=rail}
N 1540 -210 1560 -210 {lab=rail}
N 1540 -130 1560 -130 {lab=rail}
N 1540 -50 1560 -50 {lab=rail}
N 1540 30 1560 30 {lab=rail}
N 1540 110 1560 110 {lab=rail}
N 1540 190 1560 190 {lab=rail}
N 1540 270 1560 270 {lab=rail}
N 1540 350 1560 350 {lab=rail}
N 1540 -290 1540 -210 {lab=rail}
N 1540 -210 1540 -130 {lab=rail}
N 1540 -130 1540 -50 {lab=rail}
N 1540 -50 1540 30 {lab=rail}
N 1540 30 1540 110 {lab=rail}
N 1540 110 1540 190 {lab=rail}
N 1540 190 1540 270 {lab=rail}
N 1540 270 1540 350 {lab=rail}
N 1540 350 1540 390 {lab=rail}
N 1600 -290 1640 -290 {lab=vss}
N 1600 -210 1640 -210 {lab=vss}
N 1600 -130 1640 -130 {lab=vss}
N 1600 -50 1640 -50 {lab=vss}
N 1600 30 1640 30 {lab=vss}
N 1600 110 1640 110 {lab=vss}
N 1600 190 1640 190 {lab=vss}
N 1600 270 1640 270 {lab=vss}
N 1600 350 1640 350 {lab=vss}
N 1640 -290 1640 -210 {lab=vss}
N 1640 -210 1640 -130 {lab=vss}
N 1640 -130 1640 -50 {lab=vss}
N 1640 -50 1640 30 {lab=vss}
N 1640 30 1640 110 {lab=vss}
N 1640 110 1640 190 {lab=vss}
N 1640 190 1640 270 {lab=vss}
N 1640 270 1640 350 {lab=vss}
N 1640 350 1640 390 {lab=vss}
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
C {sg13g2_pr/rppd.sym} 2600 1870 0 0 {name=RTP
w=0.5e-6
l=47.25e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1
}
C {sg13g2_pr/rppd.sym} 600 1870 0 0 {name=RBP
w=0.5e-6
l=103.26e-6
model=rppd
body=vss
spiceprefix=X
b=5
m=1
}
C {sg13g2_pr/rppd.sym} 600 -290 0 0 {name=R8
w=3e-6
l=61.58e-6
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
C {sg13g2_pr/rppd.sym} 600 -50 0 0 {name=R7
w=3e-6
l=61.78e-6
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {sg13g2_pr/rppd.sym} 600 190 0 0 {name=R6
w=3e-6
l=62.18e-6
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {sg13g2_pr/rppd.sym} 600 430 0 0 {name=R5
w=3e-6
l=62.97e-6
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 600 670 0 0 {name=R4
w=3e-6
l=64.55e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 910 0 0 {name=R3
w=3e-6
l=32.14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 1150 0 0 {name=R2
w=3e-6
l=15.93e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 1390 0 0 {name=R1
w=3e-6
l=7.83e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 1630 0 0 {name=R0
w=3e-6
l=3.78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -200 0 0 {name=S1_8
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -240 0 0 {name=S2_8
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 40 0 0 {name=S1_7
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=S2_7
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 280 0 0 {name=S1_6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 240 0 0 {name=S2_6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 520 0 0 {name=S1_5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 480 0 0 {name=S2_5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 760 0 0 {name=S1_4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 720 0 0 {name=S2_4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1000 0 0 {name=S1_3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 960 0 0 {name=S2_3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1240 0 0 {name=S1_2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1200 0 0 {name=S2_2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1480 0 0 {name=S1_1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1440 0 0 {name=S2_1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 1720 0 0 {name=S1_0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1680 0 0 {name=S2_0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1600 560 0 0 {name=RTN
w=0.5e-6
l=47.25e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1
}
C {sg13g2_pr/rppd.sym} 1300 -290 0 0 {name=RMID
w=3e-6
l=61.58e-6
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MD8
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -120 0 0 {name=MD7
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -40 0 0 {name=MD6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 40 0 0 {name=MD5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 120 0 0 {name=MD4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=MD3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 280 0 0 {name=MD2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 360 0 0 {name=MD1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 440 0 0 {name=MD0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1300 540 0 0 {name=RBN
w=0.5e-6
l=103.26e-6
model=rppd
body=vss
spiceprefix=X
b=5
m=1
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -980 0 0 {name=MRP
l=8u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -900 0 0 {name=MRPC
l=4u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -800 0 0 {name=MRNC
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -720 0 0 {name=MRN
l=8u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -980 0 0 {name=MRO
l=8u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -900 0 0 {name=MROC
l=4u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2000 -790 0 0 {name=RP
w=0.5e-6
l=25e-6
model=rppd
body=vss
spiceprefix=X
b=9
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -700 0 0 {name=MRD2
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2600 -210 0 0 {name=U8
w=3e-6
l=61.58e-6
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
C {sg13g2_pr/rppd.sym} 2600 30 0 0 {name=U7
w=3e-6
l=61.78e-6
model=rppd
body=vss
spiceprefix=X
b=7
m=1
}
C {sg13g2_pr/rppd.sym} 2600 270 0 0 {name=U6
w=3e-6
l=62.18e-6
model=rppd
body=vss
spiceprefix=X
b=3
m=1
}
C {sg13g2_pr/rppd.sym} 2600 510 0 0 {name=U5
w=3e-6
l=62.97e-6
model=rppd
body=vss
spiceprefix=X
b=1
m=1
}
C {sg13g2_pr/rppd.sym} 2600 750 0 0 {name=U4
w=3e-6
l=64.55e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 990 0 0 {name=U3
w=3e-6
l=32.14e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 1230 0 0 {name=U2
w=3e-6
l=15.93e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 1470 0 0 {name=U1
w=3e-6
l=7.83e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 1710 0 0 {name=U0
w=3e-6
l=3.78e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -300 2 1 {name=SU1_8
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -240 2 1 {name=SU2_8
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -60 2 1 {name=SU1_7
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 0 2 1 {name=SU2_7
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 180 2 1 {name=SU1_6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 240 2 1 {name=SU2_6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 420 2 1 {name=SU1_5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 480 2 1 {name=SU2_5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 660 2 1 {name=SU1_4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 720 2 1 {name=SU2_4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 900 2 1 {name=SU1_3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 960 2 1 {name=SU2_3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1140 2 1 {name=SU1_2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1200 2 1 {name=SU2_2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1380 2 1 {name=SU1_1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1440 2 1 {name=SU2_1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 1620 2 1 {name=SU1_0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 1680 2 1 {name=SU2_0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -290 2 1 {name=MDU8
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -210 2 1 {name=MDU7
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -130 2 1 {name=MDU6
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -50 2 1 {name=MDU5
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 30 2 1 {name=MDU4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 110 2 1 {name=MDU3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 190 2 1 {name=MDU2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 270 2 1 {name=MDU1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 350 2 1 {name=MDU0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1600 450 0 0 {name=RUMID
w=3e-6
l=61.33e-6
model=rppd
body=vss
spiceprefix=X
b=15
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2100 -810 0 0 {name=CREF
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -600 0 0 {name=MRD
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -1200 0 0 {name=MFP
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -1200 0 1 {name=MFN
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2300 -1070 0 0 {name=CREFP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1900 -1110 0 0 {name=CREFN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/ipin.sym} 360 -120 0 0 {name=p0 lab=bit[8:0]}
C {devices/ipin.sym} 360 -40 0 0 {name=p1 lab=bit_b[8:0]}
C {devices/ipin.sym} -40 -440 0 0 {name=p2 lab=enable}
C {devices/opin.sym} 400 -360 2 0 {name=p3 lab=trim_p}
C {devices/opin.sym} 1700 -360 0 0 {name=p4 lab=trim_n}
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
C {devices/ipin.sym} 1700 -760 0 0 {name=p8 lab=nbias}
C {devices/lab_pin.sym} 2100 -760 3 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 -1040 2 0 {name=l55 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1840 -980 2 0 {name=l56 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1840 -900 2 0 {name=l57 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2040 -980 2 0 {name=l58 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2040 -900 2 0 {name=l59 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1840 -800 2 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 -720 2 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -660 3 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 -700 2 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2040 -600 2 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2000 -540 3 0 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -1260 1 0 {name=l133 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 2020 -1140 3 0 {name=l134 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1990 -1200 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2300 -1260 1 0 {name=l136 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 2300 -1140 3 0 {name=l137 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 2330 -1200 2 0 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2100 -1200 0 0 {name=l139 sig_type=std_logic lab=core}
C {devices/lab_pin.sym} 2300 -1020 3 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1900 -1060 3 0 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1970 -650 0 0 {name=l140 sig_type=std_logic lab=foot2}
C {devices/lab_wire.sym} 1870 -850 0 0 {name=l65 sig_type=std_logic lab=pgate}
C {devices/lab_wire.sym} 1800 -940 0 1 {name=l66 sig_type=std_logic lab=pmid}
C {devices/lab_wire.sym} 2000 -940 0 1 {name=l67 sig_type=std_logic lab=omid}
C {devices/lab_wire.sym} 1800 -760 0 1 {name=l68 sig_type=std_logic lab=nmid}
C {devices/lab_wire.sym} 1970 -745 0 0 {name=l69 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 2630 -300 2 0 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -300 0 0 {name=l81 sig_type=std_logic lab=bit_b[8]}
C {devices/lab_pin.sym} 2830 -240 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 -240 0 0 {name=l83 sig_type=std_logic lab=bit[8]}
C {devices/lab_pin.sym} 2630 -60 2 0 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 -60 0 0 {name=l85 sig_type=std_logic lab=bit_b[7]}
C {devices/lab_pin.sym} 2830 0 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l87 sig_type=std_logic lab=bit[7]}
C {devices/lab_pin.sym} 2630 180 2 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 180 0 0 {name=l89 sig_type=std_logic lab=bit_b[6]}
C {devices/lab_pin.sym} 2830 240 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 240 0 0 {name=l91 sig_type=std_logic lab=bit[6]}
C {devices/lab_pin.sym} 2630 420 2 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 420 0 0 {name=l93 sig_type=std_logic lab=bit_b[5]}
C {devices/lab_pin.sym} 2830 480 2 0 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 480 0 0 {name=l95 sig_type=std_logic lab=bit[5]}
C {devices/lab_pin.sym} 2630 660 2 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 660 0 0 {name=l97 sig_type=std_logic lab=bit_b[4]}
C {devices/lab_pin.sym} 2830 720 2 0 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 720 0 0 {name=l99 sig_type=std_logic lab=bit[4]}
C {devices/lab_pin.sym} 2630 900 2 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 900 0 0 {name=l101 sig_type=std_logic lab=bit_b[3]}
C {devices/lab_pin.sym} 2830 960 2 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 960 0 0 {name=l103 sig_type=std_logic lab=bit[3]}
C {devices/lab_pin.sym} 2630 1140 2 0 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1140 0 0 {name=l105 sig_type=std_logic lab=bit_b[2]}
C {devices/lab_pin.sym} 2830 1200 2 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1200 0 0 {name=l107 sig_type=std_logic lab=bit[2]}
C {devices/lab_pin.sym} 2630 1380 2 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1380 0 0 {name=l109 sig_type=std_logic lab=bit_b[1]}
C {devices/lab_pin.sym} 2830 1440 2 0 {name=l110 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1440 0 0 {name=l111 sig_type=std_logic lab=bit[1]}
C {devices/lab_pin.sym} 2630 1620 2 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 1620 0 0 {name=l113 sig_type=std_logic lab=bit_b[0]}
C {devices/lab_pin.sym} 2830 1680 2 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 1680 0 0 {name=l115 sig_type=std_logic lab=bit[0]}
C {devices/lab_pin.sym} 2600 1940 3 0 {name=l116 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1600 620 3 0 {name=l117 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1540 390 3 0 {name=l118 sig_type=std_logic lab=rail}
C {devices/lab_pin.sym} 1640 390 3 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2700 -120 0 0 {name=l120 sig_type=std_logic lab=utap8}
C {devices/lab_wire.sym} 2700 120 0 0 {name=l121 sig_type=std_logic lab=utap7}
C {devices/lab_wire.sym} 2700 360 0 0 {name=l122 sig_type=std_logic lab=utap6}
C {devices/lab_wire.sym} 2700 600 0 0 {name=l123 sig_type=std_logic lab=utap5}
C {devices/lab_wire.sym} 2700 840 0 0 {name=l124 sig_type=std_logic lab=utap4}
C {devices/lab_wire.sym} 2700 1080 0 0 {name=l125 sig_type=std_logic lab=utap3}
C {devices/lab_wire.sym} 2700 1320 0 0 {name=l126 sig_type=std_logic lab=utap2}
C {devices/lab_wire.sym} 2700 1560 0 0 {name=l127 sig_type=std_logic lab=utap1}
C {devices/lab_wire.sym} 2700 1800 0 0 {name=l128 sig_type=std_logic lab=utap0}
C {devices/lab_wire.sym} 1600 400 0 1 {name=l129 sig_type=std_logic lab=upper_mid}
C {devices/lab_wire.sym} 1600 505 0 1 {name=l130 sig_type=std_logic lab=upper_low}
