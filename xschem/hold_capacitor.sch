v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {UNIT ARRAY} -40 -120 0 0 0.3 0.3 {}
T {Sixteen equal 20.4 um squares of cap_cmim, 0.63 pF each, 10.0 pF in all.
Separate units let the drawn array be common-centroid with a dummy ring.
C_H is not made larger, because leakage and pedestal both scale with W / C_H and W is set by Ron.} -40 260 0 0 0.18 0.18 {}
C {devices/iopin.sym} -300 -40 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -300 0 0 0 {name=p2 lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=p3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=p4 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C2
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 0 {name=p5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 150 30 0 0 {name=p6 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C3
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=p7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 30 0 0 {name=p8 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C4
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 450 -30 0 0 {name=p9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 450 30 0 0 {name=p10 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=p11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 600 30 0 0 {name=p12 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 750 0 0 0 {name=C6
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 750 -30 0 0 {name=p13 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 750 30 0 0 {name=p14 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=C7
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=p15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 900 30 0 0 {name=p16 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1050 0 0 0 {name=C8
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1050 -30 0 0 {name=p17 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1050 30 0 0 {name=p18 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 0 180 0 0 {name=C9
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 150 0 0 {name=p19 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 210 0 0 {name=p20 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 150 180 0 0 {name=C10
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 150 150 0 0 {name=p21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 150 210 0 0 {name=p22 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 300 180 0 0 {name=C11
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 300 150 0 0 {name=p23 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 300 210 0 0 {name=p24 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 450 180 0 0 {name=C12
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 450 150 0 0 {name=p25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 450 210 0 0 {name=p26 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 600 180 0 0 {name=C13
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 150 0 0 {name=p27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 600 210 0 0 {name=p28 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 750 180 0 0 {name=C14
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 750 150 0 0 {name=p29 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 750 210 0 0 {name=p30 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 900 180 0 0 {name=C15
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 900 150 0 0 {name=p31 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 900 210 0 0 {name=p32 sig_type=std_logic lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 1050 180 0 0 {name=C16
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1050 150 0 0 {name=p33 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1050 210 0 0 {name=p34 sig_type=std_logic lab=bottom}
