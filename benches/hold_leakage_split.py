import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field

CORE = "hold_core"
NMOS = "sg13_lv_nmos"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DECK = "hold_leakage_split.sp"
LOG = "hold_leakage_split.log"
HOLD_CAPACITANCE = 10e-12

# key, label, gate, net the figures look into, net on the far side
SWITCH_DEVICES = (
    ("m1s", "M1S", "ck", "hold", "xswitch_mid"),
    ("m2s", "M2S", "ckb", "hold", "xswitch_aux2"),
    ("mr2", "MR2", "vss", "xswitch_aux2", "xswitch_tmid"),
)
QUANTITIES = ("ids", "ijs", "ijd", "igs", "igd", "ise", "ide", "ige", "sdint")
NODE_VOLTAGES = (("tmid_v", "xswitch_tmid"), ("mid_v", "xswitch_mid"), ("ckb_v", "ckb"))

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


class BenchError(Exception):
    pass


class NetlistError(BenchError):
    pass


@dataclass
class Device:
    path: str  # instance path below the core, dotted
    nodes: list
    model: str
    params: dict
    where: str
    text: str

    @property
    def drain(self):
        return self.nodes[0]

    @property
    def gate(self):
        return self.nodes[1]

    @property
    def source(self):
        return self.nodes[2]


@dataclass
class SwitchDevice:
    key: str
    device: Device
    side: str  # "d" or "s", the netlist terminal on the net of interest
    area_um2: float = None
    perimeter_um: float = None


@dataclass
class Flat:
    devices: list = field(default_factory=list)
    net_paths: dict = field(default_factory=dict)


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


# NETLIST READING

def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation without a line to continue")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([f"{source}:{number}", line])
    return lines


def read_subckts(text, source):
    subckts = {}
    current = None
    for where, line in logical_lines(text, source):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: unreadable .subckt line: {line}")
            ports = []
            for token in tokens[2:]:
                if "=" in token or token == "params:":
                    break
                ports.append(token)
            current = tokens[1]
            subckts[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append((where, line))
    if current is not None:
        raise NetlistError(f"{source}: subckt {current} has no .ends")
    return subckts


def split_instance(where, line):
    tokens = line.split()
    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise NetlistError(f"{where}: unreadable parameter '{token}' in: {line}")
            params[key] = value
        elif params:
            raise NetlistError(f"{where}: terminal or model after the parameters in: {line}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"{where}: instance without terminals or model: {line}")
    return tokens[0], positional[:-1], positional[-1], params


def flatten(subckts, name, flat, prefix="", mapping=None):
    ports, body = subckts[name]
    mapping = mapping or {port: port for port in ports}

    def net(local):
        if local in mapping or local == "0":
            return mapping.get(local, local)
        flat.net_paths.setdefault(prefix.replace(".", "_") + local, prefix + local)
        return prefix.replace(".", "_") + local

    for port in ports:
        flat.net_paths.setdefault(mapping[port], mapping[port])
    for where, line in body:
        if not line.startswith("x"):
            continue
        instance, nodes, model, params = split_instance(where, line)
        if model in subckts:
            child_ports = subckts[model][0]
            if len(nodes) != len(child_ports):
                raise NetlistError(f"{where}: {len(nodes)} terminals for subckt {model} "
                                   f"of {len(child_ports)} ports: {line}")
            child = {port: net(node) for port, node in zip(child_ports, nodes)}
            flatten(subckts, model, flat, prefix + instance + ".", child)
            continue
        if model == NMOS and len(nodes) != 4:
            raise NetlistError(f"{where}: {len(nodes)} terminals on a {NMOS} device, "
                               f"expected drain, gate, source and bulk: {line}")
        flat.devices.append(Device(prefix + instance, [net(node) for node in nodes],
                                   model, params, where, line))


def diffusion(device, side):
    area_key, perimeter_key = ("ad", "pd") if side == "d" else ("as", "ps")
    values = []
    for key, scale in ((area_key, 1e12), (perimeter_key, 1e6)):
        try:
            value = spice_number(device.params.get(key, "0"))
        except ValueError:
            raise NetlistError(f"{device.where}: unreadable {key} in: {device.text}") from None
        # A zero or missing value leaves the diffusion to the kit's own formula (schematic).
        values.append(value * scale if value > 0 else None)
    return values


def find_switch_devices(text, source):
    subckts = read_subckts(text, source)
    if CORE not in subckts:
        raise NetlistError(f"{source}: no subckt {CORE}")
    flat = Flat()
    flatten(subckts, CORE, flat)

    found = {}
    for key, label, gate, near, far in SWITCH_DEVICES:
        matches = [device for device in flat.devices
                   if device.model == NMOS and device.gate == gate
                   and sorted((device.drain, device.source)) == sorted((near, far))]
        if not matches:
            raise NetlistError(f"{source}: no {label} in {CORE} ({NMOS}, gate {gate}, "
                               f"between {far} and {near})")
        if len(matches) > 1:
            lines = "; ".join(f"{device.where}: {device.text}" for device in matches)
            raise NetlistError(f"{source}: {label} found {len(matches)} times: {lines}")
        device = matches[0]
        side = "d" if device.drain == near else "s"
        area, perimeter = diffusion(device, side)
        found[key] = SwitchDevice(key, device, side, area, perimeter)
    return found, flat


# CURRENT SPLIT

def hold_parts(side, values):
    # PSP reports every quantity, terminal currents too, in its own frame, which has drain
    # and source swapped when sdint = -1. Map the netlist terminal into that frame first.
    if values["sdint"] < 0:
        side = "s" if side == "d" else "d"
    channel = values["ids"] if side == "s" else -values["ids"]
    return {
        "channel": channel,
        "junction": values["ij" + side],
        "overlap": values["ig" + side],
        "terminal": -values["i" + side + "e"],
    }


# DECK

def write_deck(path, header, netlist, stdcell, vin, switch, flat):
    lines = [
        "Craholt hold node leakage split of the sleeping core",
        "",
        f".include {header}",
        f".include {netlist}",
        f".include {stdcell}",
        "",
        "* SUPPLIES",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "",
        "* INPUT SIDE at 0 V, the PMU's reference asleep",
        "vref reference 0 0",
        "rref reference vin 5k",
        "",
        "* LOGIC, sample low",
        "vsample_in sample_in 0 0",
        "xsample_driver sample sample_in vddd 0 sg13g2_buf_2",
        "",
        "* CORE with the hold forced to the held value",
        f"xcore vin hold sample vdda 0 {CORE}",
        f"vforce force 0 {vin}",
        "vhold force hold 0",
        "",
        ".options reltol=1e-5 vntol=1e-8 abstol=1e-15",
        ".control",
        "op",
    ]
    names = []
    for key, item in switch.items():
        instance = f"@n.xcore.{item.device.path}.n{NMOS}"
        for quantity in QUANTITIES:
            lines.append(f"let {key}_{quantity} = {instance}[{quantity}]")
            names.append(f"{key}_{quantity}")
    for name, net in NODE_VOLTAGES:
        lines.append(f"let {name} = v(xcore.{flat.net_paths[net]})")
        names.append(name)
    lines += ["let hold_current = i(vhold)", "let vdda_current = i(vdda)"]
    names += ["hold_current", "vdda_current"]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end", ""]
    with open(path, "w") as deck:
        deck.write("\n".join(lines))
    return names


def run_deck(directory, names):
    with open(os.path.join(directory, LOG), "w") as log:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=directory,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(directory, LOG)) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {LOG}")
    # A failed operating point falls back to a transient one without an error, and its
    # hold current is then meaningless, so that fallback voids the run too.
    for line in text.splitlines():
        if re.search(r"\berror\b|aborted|source stepping failed|transient op", line, re.IGNORECASE):
            raise BenchError(f"ngspice: {line.strip()} (see {LOG})")

    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)} in {LOG}")
    return values


# FIGURES

def figures(switch, values):
    parts = {}
    for key, item in switch.items():
        raw = {quantity: values[f"{key}_{quantity}"] for quantity in QUANTITIES}
        parts[key] = {name: current * 1e12 for name, current in hold_parts(item.side, raw).items()}
    m1s, m2s, mr2 = parts["m1s"], parts["m2s"], parts["mr2"]
    total = -values["hold_current"] * 1e12

    # The two paths carry what the forcing source delivers, and each split adds up to its
    # terminal current within a few fA.
    balance = total - m1s["terminal"] - m2s["terminal"]
    split_error = sum(abs(part["channel"] + part["junction"] + part["overlap"] - part["terminal"])
                      for part in (m1s, mr2))
    if not (abs(balance) < 0.02 * abs(total) + 0.1
            and split_error < 0.01 * abs(m1s["terminal"]) + 0.001):
        raise BenchError(f"device currents do not add up to the hold current: "
                         f"{balance:.4g} pA, split {split_error:.4g} pA")

    result = {
        "m1s_pa": m1s["terminal"],
        "m2s_pa": m2s["terminal"],
        "m2s_gate_pa": values["m2s_ige"] * 1e12,
        "mr2_pa": mr2["terminal"],
        "m1s_channel_pa": m1s["channel"],
        "m1s_junction_pa": m1s["junction"],
        "m1s_overlap_pa": m1s["overlap"],
        "mr2_channel_pa": mr2["channel"],
        "mr2_junction_pa": mr2["junction"],
        "mr2_overlap_pa": mr2["overlap"],
        "m2s_junction_pa": m2s["junction"],
        "channel_share": mr2["channel"] / m1s["channel"],
        "total_pa": total,
        "rate_mv_per_ms": total * 1e-12 / HOLD_CAPACITANCE,
        "core_sleep_na": -values["vdda_current"] * 1e9,
    }
    for name, _ in NODE_VOLTAGES:
        result[name] = values[name]
    for key in ("m1s", "m2s"):
        if switch[key].area_um2 is not None:
            result[f"{key}_hold_area_um2"] = switch[key].area_um2
        if switch[key].perimeter_um is not None:
            result[f"{key}_hold_perimeter_um"] = switch[key].perimeter_um
    return result


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def main():
    try:
        directory = environment("SIGNOFF_DIR")
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        try:
            vin = spice_number(environment("SIGNOFF_VIN"))
        except ValueError:
            raise BenchError(f"SIGNOFF_VIN is no number: {os.environ['SIGNOFF_VIN']}") from None
        stdcell = os.path.join(environment("PDK_ROOT"), STDCELL)
        with open(netlist) as handle:
            switch, flat = find_switch_devices(handle.read(), netlist)
        os.chdir(directory)
        names = write_deck(DECK, header, netlist, stdcell, vin, switch, flat)
        result = figures(switch, run_deck(directory, names))
    except (BenchError, OSError, ValueError) as error:
        print(f"hold_leakage_split: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
