import re
import sys

CLOCK_NETS = ["ck", "ckb", "clamp_n", "sample"]
DRIVER_PREFIX = "xdriver_"
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(meg|[afpnum]?)f?$", re.IGNORECASE)


def farads(text):
    match = VALUE.match(text)
    if not match or match.group(2).lower() == "meg":
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def couplings(lines, net="hold"):
    """Capacitance in fF from net to every other net, from the C elements of a netlist."""
    total = {}
    seen = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            seen = seen or net in fields[1:]
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line.strip()}")
        value = farads(fields[3])
        ends = fields[1:3]
        if net in ends:
            seen = True
            other = ends[1] if ends[0] == net else ends[0]
            total[other] = total.get(other, 0.0) + value * 1e15
    if not seen:
        raise ValueError(f"net {net} is not in the netlist")
    return total


def main(path):
    with open(path) as netlist:
        total = couplings(netlist.readlines())
    clocks = {name: total[name] for name in CLOCK_NETS if name in total}
    for name in sorted(total):
        if name.startswith(DRIVER_PREFIX):
            clocks[name] = total[name]
    for name, value in clocks.items():
        print(f"hold_to_{name}_ff = {value:.4f}")

    # Magic writes no capacitor below its threshold, so an absent net is named, not given as 0.
    absent = [name for name in CLOCK_NETS if name not in total]
    print(f"hold_to_clocks_ff = {sum(clocks.values()):.4f}")
    print(f"hold_to_vss_ff = {total['vss']:.4f}" if "vss" in total else "hold_to_vss_ff = none extracted")
    print(f"none extracted to: {' '.join(absent) if absent else '-'}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: hold_coupling.py EXTRACTED_NETLIST")
    try:
        main(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"hold_coupling: {error}")
