# Types out buffer_amplifier.sch, a regular grid of the devices with a label on every pin.
import os
import sys

devices = [
 # name, kind, w, l, ng, d, g, s, b, comment
 ("MEN_P","pmos","0.5u","1u",1,"enable_b","enable","vdda","vdda","enable inverter on vdda"),
 ("MEN_N","nmos","0.5u","1u",1,"enable_b","enable","vss","vss","long L keeps the asleep leakage low"),
 ("MB1","nmos","2u","2u",1,"pbias","nbias","vss","vss","one copy of the nbias diode, about 2.5 uA"),
 ("MB2","pmos","4u","1u",1,"pbias","pbias","vdda","vdda","PMOS bias diode, W/L = 4 for a low Vsd,sat in the tail"),
 ("MB3","pmos","0.5u","0.5u",1,"pbias","enable","vdda","vdda","holds pbias at vdda while disabled"),
 ("MT","pmos","4u","1u",1,"tail","pbias","vdda","vdda","tail, 1x the bias diode"),
 ("M1","pmos","2u","1u",1,"mirror","inn","tail","tail","input pair, 2 um2 of gate holds the hold-node gate current to 2.3 pA at fast_hot"),
 ("M2","pmos","2u","1u",1,"first","inp","tail","tail","n-well on tail, L = 1 um for a lower Vth and tail headroom at slow_cold"),
 ("M3","nmos","1.2u","2u",1,"mirror_low","mirror","vss","vss","mirror at the current density of M5, so first sits at mirror"),
 ("M4","nmos","1.2u","2u",1,"first_low","mirror","vss","vss","mirror output"),
 ("M3C","nmos","8u","1u",1,"mirror","vcas","mirror_low","vss","cascode, wide for a small Vgs"),
 ("M4C","nmos","8u","1u",1,"first","vcas","first_low","vss","cascode lifts the first-stage gain past the short NMOS gds"),
 ("MC1","pmos","2u","1u",1,"vcas","pbias","vdda","vdda","half a bias unit for the cascode bias"),
 ("MC2","nmos","1u","4u",1,"vcas","vcas","vss","vss","W/L = 1/4 puts vcas one Vdsat above a cascode Vgs"),
 ("M5","nmos","14.4u","2u",12,"out","first","vss","vss","output NMOS, 12 fingers of M3 at 12x its current"),
 ("M6","pmos","24u","1u",6,"out","pbias","vdda","vdda","output load at 6x the tail, about 17 uA for gm2 near 330 uS"),
 ("MS1","nmos","0.5u","1u",1,"tail","enable_b","vss","vss","ties tail and the pair n-well to vss while asleep"),
 ("MS2","nmos","0.5u","1u",1,"out","enable_b","vss","vss","pulls out to vss while asleep"),
 ("MS3","nmos","0.5u","1u",1,"first","enable_b","vss","vss","keeps M5 off while asleep and starts the wake from a known state"),
]
ports = [("ipin","inp"),("ipin","inn"),("opin","out"),("ipin","nbias"),("ipin","enable"),("iopin","vdda"),("iopin","vss")]

lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {Typed out by buffer_amplifier.py} -300 -200 0 0 0.3 0.3 {}")
label = [0]
def pin(x, y, rot, net):
    label[0] += 1
    lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} 0 {{name=l{label[0]} sig_type=std_logic lab={net}}}")

columns = 5
for index, (name, kind, w, l, ng, d, g, s, b, comment) in enumerate(devices):
    x = (index % columns) * 400
    y = (index // columns) * 200
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_lv_{kind}\nspiceprefix=X\n}}")
    top, bottom = (s, d) if kind == "pmos" else (d, s)
    pin(x + 20, y - 30, 2, top)
    pin(x + 20, y + 30, 2, bottom)
    pin(x + 60, y, 2, b)
    lines.append(f"N {x + 20} {y} {x + 60} {y} {{lab={b}}}")
    pin(x - 20, y, 0, g)
    lines.append(f"T {{{comment}}} {x - 60} {y + 45} 0 0 0.15 0.15 {{}}")

y = (len(devices) // columns + 1) * 200
lines.append(f"C {{sg13g2_pr/rppd.sym}} 0 {y} 0 0 {{name=RZ\nw=0.5e-6\nl=20e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}}")
pin(0, y - 30, 2, "first")
pin(0, y + 30, 2, "zero")
lines.append(f"T {{nulling resistor, about 11 kOhm, zero near the output pole}} -60 {y + 45} 0 0 0.15 0.15 {{}}")
lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} 400 {y} 0 0 {{name=CC\nmodel=cap_cmim\nw=34e-6\nl=34e-6\nm=1\nspiceprefix=X}}")
pin(400, y - 30, 2, "zero")
pin(400, y + 30, 2, "out")
lines.append(f"T {{Miller capacitor, about 1.7 pF for GBW above 1 MHz at slow_cold, bottom plate on out}} 340 {y + 45} 0 0 0.15 0.15 {{}}")

for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{devices/{kind}.sym}} -300 {index * 60} 0 0 {{name=p{index} lab={net}}}")
open(os.path.join(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)), "buffer_amplifier.sch"), "w").write("\n".join(lines) + "\n")
