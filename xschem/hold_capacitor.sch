v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hold_capacitor: sixteen cap_cmim units in parallel, 4 x 4, top plates on top, bottom plates on bottom} 100 -180 0 0 0.25 0.25 {}
T {C1 to C16: sixteen equal 20.4 um squares of cap_cmim, 0.63 pF each, 10.0 pF in all.
Separate units let the drawn array be common-centroid with a dummy ring.
C_H is not made larger, because leakage and pedestal both scale with W / C_H and W is set by Ron.} 100 720 0 0 0.18 0.18 {}
N -200 -60 100 -60 {lab=top}
N 100 -60 200 -60 {lab=top}
N 200 -60 420 -60 {lab=top}
N 420 -60 640 -60 {lab=top}
N 640 -60 860 -60 {lab=top}
N 100 -60 100 140 {lab=top}
N 100 140 200 140 {lab=top}
N 200 140 420 140 {lab=top}
N 420 140 640 140 {lab=top}
N 640 140 860 140 {lab=top}
N 100 140 100 340 {lab=top}
N 100 340 200 340 {lab=top}
N 200 340 420 340 {lab=top}
N 420 340 640 340 {lab=top}
N 640 340 860 340 {lab=top}
N 100 340 100 540 {lab=top}
N 100 540 200 540 {lab=top}
N 200 540 420 540 {lab=top}
N 420 540 640 540 {lab=top}
N 640 540 860 540 {lab=top}
N 200 -30 200 -60 {lab=top}
N 420 -30 420 -60 {lab=top}
N 640 -30 640 -60 {lab=top}
N 860 -30 860 -60 {lab=top}
N 200 170 200 140 {lab=top}
N 420 170 420 140 {lab=top}
N 640 170 640 140 {lab=top}
N 860 170 860 140 {lab=top}
N 200 370 200 340 {lab=top}
N 420 370 420 340 {lab=top}
N 640 370 640 340 {lab=top}
N 860 370 860 340 {lab=top}
N 200 570 200 540 {lab=top}
N 420 570 420 540 {lab=top}
N 640 570 640 540 {lab=top}
N 860 570 860 540 {lab=top}
N 200 30 200 60 {lab=bottom}
N 420 30 420 60 {lab=bottom}
N 640 30 640 60 {lab=bottom}
N 860 30 860 60 {lab=bottom}
N 200 230 200 260 {lab=bottom}
N 420 230 420 260 {lab=bottom}
N 640 230 640 260 {lab=bottom}
N 860 230 860 260 {lab=bottom}
N 200 430 200 460 {lab=bottom}
N 420 430 420 460 {lab=bottom}
N 640 430 640 460 {lab=bottom}
N 860 430 860 460 {lab=bottom}
N 200 630 200 660 {lab=bottom}
N 420 630 420 660 {lab=bottom}
N 640 630 640 660 {lab=bottom}
N 860 630 860 660 {lab=bottom}
N 200 60 420 60 {lab=bottom}
N 420 60 640 60 {lab=bottom}
N 640 60 860 60 {lab=bottom}
N 860 60 1000 60 {lab=bottom}
N 200 260 420 260 {lab=bottom}
N 420 260 640 260 {lab=bottom}
N 640 260 860 260 {lab=bottom}
N 860 260 1000 260 {lab=bottom}
N 200 460 420 460 {lab=bottom}
N 420 460 640 460 {lab=bottom}
N 640 460 860 460 {lab=bottom}
N 860 460 1000 460 {lab=bottom}
N 200 660 420 660 {lab=bottom}
N 420 660 640 660 {lab=bottom}
N 640 660 860 660 {lab=bottom}
N 860 660 1000 660 {lab=bottom}
N 1000 60 1000 260 {lab=bottom}
N 1000 260 1000 460 {lab=bottom}
N 1000 460 1000 660 {lab=bottom}
N 1000 660 1300 660 {lab=bottom}
C {devices/iopin.sym} -200 -60 2 0 {name=p1 lab=top}
C {devices/iopin.sym} 1300 660 0 0 {name=p2 lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=C2
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=C3
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 0 0 0 {name=C4
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C5
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 200 0 0 {name=C6
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 200 0 0 {name=C7
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 200 0 0 {name=C8
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=C9
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 400 0 0 {name=C10
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 400 0 0 {name=C11
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 400 0 0 {name=C12
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C13
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 420 600 0 0 {name=C14
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=C15
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 860 600 0 0 {name=C16
model=cap_cmim
w=20.4e-6
l=20.4e-6
m=1
spiceprefix=X}
