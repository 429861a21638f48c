# Types out phase_driver.sch from the device table below (kind name x y w l drain gate source bulk|reason).
import os
import sys

DEVICES = """
P MSNP 0 0 0.3u 0.13u sample_n sample vdda vdda|sample inverter pull-up, twice the NMOS width
N MSNN 0 250 0.15u 0.13u sample_n sample vss vss|sample inverter pull-down, minimum size
P MCPA 400 0 0.3u 0.13u clamp_n sample_n vdda vdda|clamp_n rises on sample at once
P MCPB 400 250 0.3u 0.13u clamp_n ckb_delayed vdda vdda|clamp_n NAND pull-up on delayed ckb
N MCNA 400 500 0.3u 0.13u clamp_n sample_n clamp_stack vss|stacked pull-down, doubled width
N MCNB 400 750 0.3u 0.13u clamp_stack ckb_delayed vss vss|clamp_n falls a delay after ckb rises
P MBPA 800 0 0.6u 0.13u ckb_pull sample vdda vdda|AOI pull-up, widened for the three-high stack
P MBPB 800 250 0.6u 0.13u ckb_pull clamp_n vdda vdda|AOI pull-up in parallel with MBPA
P MBPC 800 500 0.6u 0.13u ckb_logic ck_delayed ckb_pull vdda|ckb rises only once delayed ck is low
N MBNA 800 750 0.3u 0.13u ckb_logic sample ckb_stack vss|ckb falls once clamp_n has risen
N MBNB 800 1000 0.3u 0.13u ckb_stack clamp_n vss vss|stacked with MBNA, doubled width
N MBNC 800 1250 0.15u 0.13u ckb_logic ck_delayed vss vss|keeps ckb low while ck is high
P MLP 1200 0 0.3u 0.13u ckb_logic_n ckb_logic vdda vdda|inverter for the ckb pull-down gate
N MLN 1200 250 0.15u 0.13u ckb_logic_n ckb_logic vss vss|inverter pull-down, minimum size
N MUP 1200 500 0.3u 0.13u vdda ckb_logic ckb vss|NMOS pull-up sets ckb high at vdda - Vth to cut M2S gate tunnelling
N MDN 1200 750 0.3u 0.13u ckb ckb_logic_n vss vss|ckb pull-down, equal to MUP
P MKPA 1600 0 0.6u 0.13u ck_pull sample_n vdda vdda|NOR pull-up stack, widened
P MKPB 1600 250 0.6u 0.13u ck ckb_delayed ck_pull vdda|ck rises only once delayed ckb is low
N MKNA 1600 500 0.5u 0.13u ck sample_n vss vss|ck falls first, in 0.1 ns, which leaves less M1S charge on the hold
N MKNB 1600 750 0.15u 0.13u ck ckb_delayed vss vss|holds ck low while ckb is high
P MD1P 2000 0 0.3u 2u ck_delay_mid ck vdda vdda|long L gives about 1 ns a stage of non-overlap
N MD1N 2000 250 0.15u 2u ck_delay_mid ck vss vss|long L delay stage
P MD2P 2000 500 0.3u 2u ck_delayed ck_delay_mid vdda vdda|second stage restores polarity
N MD2N 2000 750 0.15u 2u ck_delayed ck_delay_mid vss vss|long L delay stage
P MD3P 2400 0 0.3u 2u ckb_delay_mid ckb_logic vdda vdda|ckb delay from the full-swing ckb
N MD3N 2400 250 0.15u 2u ckb_delay_mid ckb_logic vss vss|long L delay stage
P MD4P 2400 500 0.3u 2u ckb_delayed ckb_delay_mid vdda vdda|second stage restores polarity
N MD4N 2400 750 0.15u 2u ckb_delayed ckb_delay_mid vss vss|long L delay stage
"""

PORTS = ['sample', 'ck', 'ckb', 'clamp_n', 'vdda', 'vss']

HEADINGS = ['SAMPLE INVERTER;-40;-100', 'CLAMP_N NAND;360;-100', 'CKB AND-OR-INVERT;760;-100', 'CKB OUTPUT;1160;-100', 'CK NOR;1560;-100', 'NON-OVERLAP DELAYS;1960;-100']

def device(kind, name, x, y, w, l, nets, comment, label_index):
    symbol = "sg13_lv_nmos" if kind == "N" else "sg13_lv_pmos"
    drain, gate, source, bulk = nets
    # pin offsets of the kit symbols at rotation 0
    if kind == "N":
        pins = [(20, -30, drain), (-20, 0, gate), (20, 30, source), (20, 0, bulk)]
    else:
        pins = [(20, 30, drain), (-20, 0, gate), (20, -30, source), (20, 0, bulk)]
    lines = [f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng=1\nm=1\nmodel={symbol}\nspiceprefix=X\n}}"]
    for dx, dy, net in pins:
        flip = 0 if dx < 0 else 1
        lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=p{label_index} sig_type=std_logic lab={net}}}")
        label_index += 1
    text = f"T {{{name}: {comment}}} {x - 60} {y + 45} 0 0 0.16 0.16 {{}}"
    return lines, text, label_index


def main(folder):
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for heading in HEADINGS:
        text, x, y = heading.split(";")
        out.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")
    out.append("T {Typed out by phase_driver.py} -400 -300 0 0 0.3 0.3 {}")
    texts, cells = [], []
    for index, port in enumerate(PORTS):
        cells.append(f"C {{devices/iopin.sym}} -400 {-200 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")
    label_index = 100
    for row in DEVICES.strip().splitlines():
        fields, comment = row.split("|")
        kind, name, x, y, w, l, d, g, s, b = fields.split()
        lines, text, label_index = device(kind, name, int(x), int(y), w, l, (d, g, s, b), comment, label_index)
        texts.append(text)
        cells.extend(lines)
    with open(os.path.join(folder, "phase_driver.sch"), "w") as schematic:
        schematic.write("\n".join(out + texts + cells) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
