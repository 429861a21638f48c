# Types out beta_bias.sch, a regular grid of the devices with a label on every pin.
import os
import sys

N = "sg13g2_pr/sg13_lv_nmos.sym"
P = "sg13g2_pr/sg13_lv_pmos.sym"

# name, type, x, y, d, g, s, b, w, l, ng, note
devices = [
    ("M4", P, 0, -300, "nbias", "pbias", "vdda", "vdda", "4u", "2u", 1, "mirror to the nbias diode; L = 2 um as M3"),
    ("M3", P, 400, -300, "pbias", "pbias", "vdda", "vdda", "4u", "2u", 1, "PMOS diode; W/L = 2 leaves M2 0.4 V of Vds at slow_cold"),
    ("M1", N, 0, 0, "nbias", "nbias", "vss", "vss", "2u", "2u", 1, "nbias diode, about 2.5 uA; W and L set by the buffer mirrors"),
    ("MSW", N, 400, -120, "pbias", "enabled", "switched_drain", "vss", "1u", "0.13u", 1, "cuts the M2 leg when disabled; short L leaks least"),
    ("M2", N, 400, 0, "switched_drain", "nbias", "resistor_top", "vss", "8u", "2u", 4, "four M1 fingers, K = 4"),
    ("MPU", P, 800, -300, "pbias", "enabled", "vdda", "vdda", "0.3u", "1u", 1, "holds pbias at vdda when disabled"),
    ("MPD", N, 800, 0, "nbias", "disabled", "vss", "vss", "0.3u", "0.13u", 1, "pulls nbias to vss when disabled; short L leaks least"),
    ("MI1P", P, 1200, -300, "disabled", "enable", "vdda", "vdda", "0.3u", "1u", 1, "enable inverter on vdda"),
    ("MI1N", N, 1200, -120, "disabled", "enable", "vss", "vss", "0.15u", "0.13u", 1, "off while disabled; minimum size for leakage"),
    ("MI2P", P, 1600, -300, "enabled", "disabled", "vdda", "vdda", "0.3u", "1u", 1, "second inverter, drives the kick capacitor"),
    ("MI2N", N, 1600, -120, "enabled", "disabled", "vss", "vss", "0.15u", "2u", 1, "weak on purpose: enabled falls slowly so C1 cannot pull kick far below vss"),
    ("MST", N, 1200, 100, "pbias", "kick", "nbias", "vss", "0.3u", "0.13u", 1, "start-up injector from pbias into nbias"),
    ("MDET", N, 1600, 100, "kick", "nbias", "vss", "vss", "0.5u", "1u", 1, "discharges kick once nbias runs; long L for a low threshold"),
    ("MCLR", N, 2000, 100, "kick", "disabled", "vss", "vss", "0.15u", "0.13u", 1, "holds kick at vss while disabled"),
]

out = []
out.append("v {xschem version=3.4.7 file_version=1.2}")
out.append("T {Typed out by beta_bias.py} 0 -500 0 0 0.3 0.3 {}")
for k in "GKVSE":
    out.append(k + " {}")

def pin(x, y, net, right):
    rot = "2 0" if right else "0 0"
    return f"C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{len(out)} sig_type=std_logic lab={net}}}"

for name, sym, x, y, d, g, s, b, w, l, ng, note in devices:
    model = "sg13_lv_nmos" if sym == N else "sg13_lv_pmos"
    out.append(f"C {{{sym}}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel={model}\nspiceprefix=X\n}}")
    dy = -30 if sym == N else 30
    out.append(pin(x + 20, y + dy, d, True))
    out.append(pin(x + 20, y - dy, s, True))
    out.append(pin(x + 60, y, b, True))
    out.append(f"N {x + 20} {y} {x + 60} {y} {{lab={b}}}")
    out.append(pin(x - 20, y, g, False))
    out.append(f"T {{{note}}} {x - 60} {y + 45} 0 0 0.15 0.15 {{}}")

# resistor
out.append("C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R1\nw=0.5e-6\nl=65e-6\nmodel=rppd\nbody=vss\nspiceprefix=X\nb=0\nm=1\n}")
out.append(pin(400, 170, "resistor_top", True))
out.append(pin(400, 230, "vss", True))
out.append("T {rppd, about 33 kOhm: 2.4 uA in each leg at typical, 1.4 to 3.6 uA over the corners} 340 245 0 0 0.15 0.15 {}")

# kick capacitor
out.append("C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=C1\nmodel=cap_cmim\nw=6e-6\nl=6e-6\nm=1\nspiceprefix=X\n}")
out.append(pin(2000, -230, "enabled", True))
out.append(pin(2000, -170, "kick", True))
out.append("T {about 54 fF, far above the kick node's own few fF, so the enable edge or the supply ramp lifts kick past threshold} 1940 -145 0 0 0.15 0.15 {}")

# ports
for i, (net, sym) in enumerate([("enable", "ipin"), ("nbias", "iopin"), ("vdda", "iopin"), ("vss", "iopin")]):
    out.append(f"C {{devices/{sym}.sym}} -300 {-300 + 60 * i} 0 0 {{name=p{i} lab={net}}}")

open(os.path.join(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)), "beta_bias.sch"), "w").write("\n".join(out) + "\n")
