import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}

# SIZES (um)
PITCH = 1.5             # switch row pitch
UNIT = 20.4             # capacitor unit side
CELL_PITCH = 22.0       # capacitor array pitch
TREE = 2.0              # TopMetal2 tree width
TIE = 0.5               # ptap ring width
WELL_TIE = 1.0          # ntap ring width
MARGIN = 0.6            # ties to driver outline
WELL_GAP = 0.8          # ntap ring to ptap ring
VIA = 0.19              # via cut side
PAD = 0.31              # via pad, Metal1 minimum area alone
LANDING = 0.4           # pass-through pad, minimum area

# PHASE DRIVER ROWS (um)
HEIGHT = 15.0                 # driver cell height
RAIL = 0.8                    # rail height
N_BOTTOM = 1.3                # nmos active bottom
N_LINK = 2.2                  # nmos local links
TRACK_BOTTOM = 2.9            # first Metal2 track
TRACK_PITCH = 0.6             # Metal2 track pitch
P_LINK = 12.1                 # pmos local links
P_BOTTOM = 12.6               # pmos active bottom
PTAP_LENGTH = 0.3             # substrate tie length
NTAP_LENGTH = 0.56            # keeps nBuLay 1 um wide
NTAP_WELL = 0.24              # ntap1 well margin
WELL_INSET = 0.3              # n-well side margin

# PHASE DRIVER COLUMNS (um)
EDGE = 0.3                    # left edge margin
GAP = 0.25                    # between column outlines
STUB = 0.42                   # stub offset from gate
WIRE = 0.16                   # Metal1 stub width
TRACK = 0.2                   # Metal2 track width
VIA_HALF = 0.145              # via half width
LINK = 0.2                    # Metal1 link width
END = 0.3                     # source and drain pad
GATE_LINE = 0.3               # widest gate line
PAD_METAL = 0.36              # gate pad Metal1 height
PIN = 0.6                     # pin length

# Metal2 tracks from bottom to top. The vss lines shield ck and ckb and keep the
# three outputs 1.2 um apart at the right edge.
TRACKS = ["sample", "sample_n", "ckb_logic", "ckb_logic_n", "ckb_delay_mid", "ckb_delayed",
          "ck_delay_mid", "ck_delayed", "ckb_pull", "clamp_n", "vss", "ck", "vss", "ckb", "vss"]
LINKS = {"clamp_stack": N_LINK, "ckb_stack": N_LINK, "ck_pull": P_LINK}     # stack nodes
RAILS = {"vss": RAIL / 2, "vdda": HEIGHT - RAIL / 2}                        # rail stub ends

# One gate input a column, with its nmos and pmos as (w, left net, right net).
COLUMNS = [
    ("sample", 0.13, (0.15, "vss", "sample_n"), (0.3, "vdda", "sample_n")),              # MSNN MSNP
    ("sample_n", 0.13, (0.3, "clamp_n", "clamp_stack"), (0.3, "clamp_n", "vdda")),      # MCNA MCPA
    ("ckb_delayed", 0.13, (0.3, "clamp_stack", "vss"), (0.3, "vdda", "clamp_n")),       # MCNB MCPB
    ("sample", 0.13, (0.3, "ckb_logic", "ckb_stack"), (0.6, "vdda", "ckb_pull")),       # MBNA MBPA
    ("clamp_n", 0.13, (0.3, "ckb_stack", "vss"), (0.6, "ckb_pull", "vdda")),            # MBNB MBPB
    ("ck_delayed", 0.13, (0.15, "vss", "ckb_logic"), (0.6, "ckb_pull", "ckb_logic")),   # MBNC MBPC
    ("ckb_logic", 0.13, (0.15, "vss", "ckb_logic_n"), (0.3, "vdda", "ckb_logic_n")),    # MLN MLP
    ("ckb_logic", 0.13, (0.3, "vdda", "ckb"), None),                                    # MUP
    ("ckb_logic_n", 0.13, (0.3, "ckb", "vss"), None),                                   # MDN
    ("ckb_logic", 2.0, (0.15, "vss", "ckb_delay_mid"), (0.3, "vdda", "ckb_delay_mid")), # MD3N MD3P
    ("ckb_delay_mid", 2.0, (0.15, "vss", "ckb_delayed"), (0.3, "vdda", "ckb_delayed")), # MD4N MD4P
    ("ck", 2.0, (0.15, "vss", "ck_delay_mid"), (0.3, "vdda", "ck_delay_mid")),          # MD1N MD1P
    ("ck_delay_mid", 2.0, (0.15, "vss", "ck_delayed"), (0.3, "vdda", "ck_delayed")),    # MD2N MD2P
    ("sample_n", 0.13, (0.5, "vss", "ck"), (0.6, "vdda", "ck_pull")),                   # MKNA MKPA
    ("ckb_delayed", 0.13, (0.15, "ck", "vss"), (0.6, "ck_pull", "ck")),                 # MKNB MKPB
]


def draw_phase_driver(layout):
    cell = layout.create_cell("phase_driver")

    def box(layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        cell.shapes(layout.layer(*layer)).insert(shape)
        return shape.to_itype(layout.dbu)

    def pcell(name, **params):
        return layout.create_cell(name, "SG13_dev", params)

    def place(child, x, y):
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, y)))

    def via(x, y, bottom="Metal1"):
        place(pcell("via_stack", b_layer=bottom, t_layer="Metal2", vn_columns=1, vn_rows=1), x, y)

    def track_y(net, index=0):
        return TRACK_BOTTOM + TRACK_PITCH * [i for i, name in enumerate(TRACKS) if name == net][index]

    # DEVICE CELLS
    columns = []
    for gate, l, nmos, pmos in COLUMNS:
        devices = []
        for kind, spec, bottom in (("nmos", nmos, N_BOTTOM), ("pmos", pmos, P_BOTTOM)):
            if spec:
                w, left, right = spec
                device = pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
                length = device.dbbox_per_layer(layout.layer(*LAYERS["Activ"])).width()
                devices.append((device, length, bottom, bottom + max(w, END), left, right))
        offset = max([STUB] + [device[1] / 2 - END / 2 for device in devices])
        columns.append((gate, l, devices, offset))

    # COLUMN CENTRES
    centres, x = [], EDGE
    for gate, l, devices, offset in columns:
        half = max([offset + VIA_HALF] + [device[1] / 2 for device in devices])
        centres.append(x + half)
        x += 2 * half + GAP
    vss_strap = x + VIA_HALF
    width = vss_strap + VIA_HALF + PIN

    # DEVICES AND STUBS
    reach, implant, well = {}, db.DBox(), db.DBox()
    for centre, (gate, l, devices, offset) in zip(centres, columns):
        for device, length, bottom, top, left, right in devices:
            place(device, centre - length / 2, bottom)
            implant += device.dbbox_per_layer(layout.layer(*LAYERS["pSD"])).moved(centre - length / 2, bottom)
            well += device.dbbox_per_layer(layout.layer(*LAYERS["NWell"])).moved(centre - length / 2, bottom)
            for side, net in ((-1, left), (1, right)):
                contact = centre + side * (length / 2 - END / 2)
                stub = centre + side * offset
                end = RAILS.get(net, LINKS.get(net))
                if end is None:
                    end = track_y(net)
                    via(stub, end)
                box(LAYERS["Metal1"], min(contact, stub) - WIRE / 2, bottom, max(contact, stub) + WIRE / 2, top)
                box(LAYERS["Metal1"], stub - WIRE / 2, (bottom + top) / 2, stub + WIRE / 2, end)
                reach.setdefault(net, []).append(stub)

        # gate line and its contact on the input track
        line = min(l, GATE_LINE)
        gate_y = track_y(gate)
        nmos_top = devices[0][3]
        gate_end = devices[1][2] if len(devices) == 2 else gate_y      # pmos bottom, or the pad
        box(LAYERS["GatPoly"], centre - line / 2, nmos_top, centre + line / 2, gate_end)
        via(centre, gate_y, bottom="GatPoly")

        # The pad's own Metal1 is under the 0.09 um2 minimum area, so it is widened.
        box(LAYERS["Metal1"], centre - VIA_HALF, gate_y - PAD_METAL / 2, centre + VIA_HALF, gate_y + PAD_METAL / 2)
        reach.setdefault(gate, []).append(centre)

    # LOCAL LINKS
    for net, y in LINKS.items():
        box(LAYERS["Metal1"], min(reach[net]) - WIRE / 2, y - LINK / 2, max(reach[net]) + WIRE / 2, y + LINK / 2)

    # SIGNAL TRACKS AND PINS
    pins = {}
    for net in dict.fromkeys(TRACKS):
        if net == "vss":
            continue
        y = track_y(net)
        start = 0 if net == "sample" else min(reach[net]) - VIA_HALF
        end = width if net in ("ck", "ckb", "clamp_n") else max(reach[net]) + VIA_HALF
        box(LAYERS["Metal2"], start, y - TRACK / 2, end, y + TRACK / 2)
        if start == 0:
            pins[net] = box(LAYERS["Metal2"], 0, y - TRACK / 2, PIN, y + TRACK / 2)
        elif end == width:
            pins[net] = box(LAYERS["Metal2"], width - PIN, y - TRACK / 2, width, y + TRACK / 2)

    # CLOCK SHIELDS
    shield_start = min(reach["ck"] + reach["ckb"]) - PIN
    for index in range(TRACKS.count("vss")):
        y = track_y("vss", index)
        box(LAYERS["Metal2"], shield_start, y - TRACK / 2, width, y + TRACK / 2)
        via(vss_strap, y)
    box(LAYERS["Metal1"], vss_strap - WIRE / 2, RAIL / 2, vss_strap + WIRE / 2, track_y("vss", -1))

    # RAILS, TIES AND WELL
    pins["vss"] = box(LAYERS["Metal1"], 0, 0, width, RAIL)
    pins["vdda"] = box(LAYERS["Metal1"], 0, HEIGHT - RAIL, width, HEIGHT)
    place(pcell("ptap1", w=f"{width - 2 * EDGE:.2f}u", l=f"{PTAP_LENGTH}u"),
          EDGE, (RAIL - PTAP_LENGTH) / 2)
    ntap_width = width - 2 * (WELL_INSET + NTAP_WELL)
    place(pcell("ntap1", w=f"{ntap_width:.2f}u", l=f"{NTAP_LENGTH}u"),
          WELL_INSET + NTAP_WELL, HEIGHT - NTAP_WELL - NTAP_LENGTH)
    box(LAYERS["NWell"], WELL_INSET, well.bottom, width - WELL_INSET, HEIGHT)

    # Cover the whole pmos row with pSD, because the gaps between the devices' own pSD are under 0.31 um.
    box(LAYERS["pSD"], implant.left, implant.bottom, implant.right, implant.top)

    return cell, pins


layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hold_core")


def shape(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(name, points, width=0.2):
    """A Manhattan path through points, drawn as boxes that overlap at the corners."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        assert x1 == x2 or y1 == y2, "a wire runs along x or y"
        shape(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via(x, y, bottom, top_metal):
    """0.19 um cuts from bottom to top_metal, for Metal1 to Metal5."""
    levels = METALS[METALS.index(bottom):METALS.index(top_metal) + 1]
    for metal in levels:
        pad = PAD if metal in (bottom, top_metal) else LANDING
        shape(metal, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for metal in levels[:-1]:
        shape(CUTS[metal], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def poly_contact(x, y):
    shape("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    shape("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    shape("Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def device(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def label(name, text, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def tie_ring(kind, x1, y1, x2, y2, width):
    """Four tap strips whose outer edges are the box x1, y1, x2, y2."""
    for x, y, w, l in ((x1, y1, x2 - x1, width), (x1, y2 - width, x2 - x1, width),
                       (x1, y1 + width, width, y2 - y1 - 2 * width),
                       (x2 - width, y1 + width, width, y2 - y1 - 2 * width)):
        device(kind, x, y, w=f"{w:.3f}u", l=f"{l:.3f}u")
    # the strips' own Metal1 stops short of the corners
    inset = width / 2
    for points in (((x1 + inset, y1 + inset), (x2 - inset, y1 + inset), (x2 - inset, y2 - inset)),
                   ((x1 + inset, y1 + inset), (x1 + inset, y2 - inset), (x2 - inset, y2 - inset))):
        wire("Metal1", points, width - 0.16)


# CAPACITOR ARRAY
# A 4 x 4 array of hold units centred on the origin, inside a ring of dummy units with
# both plates on vss. A TopVia1 drawn on a MIM lands on its top plate, so each dummy
# reaches the Metal5 sheet through a TopMetal1 tab and vias outside its MIM.
centres = [(i - 2.5) * CELL_PITCH for i in range(6)]
edge = 2.5 * CELL_PITCH + UNIT / 2
sheet = edge + 1.5
for row, y in enumerate(centres):
    for column, x in enumerate(centres):
        device("cmim", x - UNIT / 2, y - UNIT / 2, w=f"{UNIT}u", l=f"{UNIT}u")
        if 1 <= row <= 4 and 1 <= column <= 4:
            shape("TopVia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
            continue
        # dummy tab, outward from the array
        dx, dy = (0, -1) if row == 0 else (0, 1) if row == 5 else (-1, 0) if column == 0 else (1, 0)
        near, far = UNIT / 2 - 0.2, UNIT / 2 + 1.44
        if dx == 0:
            shape("TopMetal1", x - 2, y + dy * near, x + 2, y + dy * far)
            cuts = [(x + offset, y + dy * (UNIT / 2 + 0.81)) for offset in (-1.0, 1.0)]
        else:
            shape("TopMetal1", x + dx * near, y - 2, x + dx * far, y + 2)
            cuts = [(x + dx * (UNIT / 2 + 0.81), y + offset) for offset in (-1.0, 1.0)]
        for cx, cy in cuts:
            shape("TopVia1", cx - 0.21, cy - 0.21, cx + 0.21, cy + 0.21)
shape("Metal5", -sheet, -sheet, sheet, sheet)

# hold tree, TopMetal2, each unit the same distance from the centre
p = CELL_PITCH
wire("TopMetal2", [(-p, 0), (p, 0)], TREE)
for sx in (-1, 1):
    wire("TopMetal2", [(sx * p, -p), (sx * p, p)], TREE)
    for sy in (-1, 1):
        wire("TopMetal2", [(sx * 0.5 * p, sy * p), (sx * 1.5 * p, sy * p)], TREE)
        for column in (0.5, 1.5):
            wire("TopMetal2", [(sx * column * p, sy * 0.5 * p), (sx * column * p, sy * 1.5 * p)], TREE)

# SWITCH
# Row from left to right: dummy, M1, M1S, M2S, M2, dummy, with its origin at the left
# dummy's diffusion corner. The hold via stack sits between the hold sides of M1S and
# M2S, under the array's centre line and clear of the Metal5 sheet.
hold_x, hold_y = 0.0, -sheet - 1.3
ox, oy = hold_x - (2.5 * PITCH + 0.66), hold_y - 1.7
gate = [ox + k * PITCH + 0.405 for k in range(6)]  # gate and strip centres in the nmos PCell
left = [ox + k * PITCH + 0.15 for k in range(6)]
right = [ox + k * PITCH + 0.66 for k in range(6)]
for k in range(6):
    device("nmos", ox + k * PITCH, oy, w="0.8u", l="0.13u", ng="1")

# dummies: every terminal to vss, gate contact on top, tied to the ring above
for k in (0, 5):
    shape("Metal1", left[k] - 0.08, oy, right[k] + 0.08, oy + 0.8)
    shape("GatPoly", gate[k] - 0.065, oy + 0.9, gate[k] + 0.065, oy + 1.35)
    poly_contact(gate[k], oy + 1.35)

# hold side, above the row
bridge_y = oy + 1.7
for k in (2, 3):
    wire("Metal1", [(right[k], oy + 0.4), (right[k], bridge_y)], 0.16)
    via(right[k], bridge_y, "Metal1", "Metal2")
wire("Metal2", [(right[2], bridge_y), (right[3], bridge_y)], 0.62)
stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal2", "t_layer": "TopMetal2",
                                                     "vn_columns": 2, "vn_rows": 2})
top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(hold_x, hold_y)))
wire("TopMetal2", [(hold_x, hold_y), (0, 0)], TREE)

# tracks below the row
track = {"in": oy - 0.55, "mid": oy - 1.05, "aux": oy - 1.55, "aux2": oy - 2.05}
for x, net in ((left[1], "in"), (left[4], "in"), (right[1], "mid"), (left[3], "aux2"), (right[4], "aux")):
    wire("Metal1", [(x, oy + 0.4), (x, track[net])], 0.16)
    via(x, track[net], "Metal1", "Metal2")
wire("Metal1", [(right[1], oy + 0.4), (left[2], oy + 0.4)], 0.16)
wire("Metal2", [(left[1], track["in"]), (left[4], track["in"])])

# gates, ck and ckb bars
gate_y = oy - 2.6
for k in range(1, 5):
    shape("GatPoly", gate[k] - 0.065, gate_y, gate[k] + 0.065, oy)
    poly_contact(gate[k], gate_y)
ck_entry = (left[1] - 0.45, gate_y)
ckb_entry = (gate[3], gate_y - 0.6)
wire("Metal1", [ck_entry, (gate[2], gate_y)], 0.3)
wire("Metal1", [(gate[3], gate_y), (gate[4], gate_y)], 0.3)
wire("Metal1", [ckb_entry, (gate[3], gate_y)], 0.3)

# pseudo-resistor: MR1 and MR2 to vss, MR3 to vdda
mr_x = ox + 6 * PITCH + 0.6
mr_y = {"MR1": track["aux"] - 0.15, "MR2": oy - 3.5, "MR3": oy - 5.3}
for name, y in mr_y.items():
    device("nmos", mr_x, y, w="0.15u", l="5u", ng="1")
mr_left, mr_right, mr_gate = mr_x + 0.15, mr_x + 5.59, mr_x + 2.87
wire("Metal2", [(right[4], track["aux"]), (mr_left, track["aux"])])
via(mr_left, track["aux"], "Metal1", "Metal2")
aux2_y = mr_y["MR2"] + 0.15
wire("Metal2", [(left[3], track["aux2"]), (mr_x - 0.4, track["aux2"]), (mr_x - 0.4, aux2_y), (mr_left, aux2_y)])
via(mr_left, aux2_y, "Metal1", "Metal2")
wire("Metal1", [(mr_right, mr_y["MR1"] + 0.15), (mr_right, mr_y["MR3"] + 0.15)], 0.16)
vss_gate_y = (mr_y["MR1"] + mr_y["MR2"] + 0.3) / 2
shape("GatPoly", mr_gate - 0.15, mr_y["MR2"] + 0.3, mr_gate + 0.15, mr_y["MR1"])
poly_contact(mr_gate, vss_gate_y)
vdda_gate_y = mr_y["MR3"] - 0.5
shape("GatPoly", mr_gate - 0.15, vdda_gate_y, mr_gate + 0.15, mr_y["MR3"])
poly_contact(mr_gate, vdda_gate_y)
wire("Metal1", [(mr_gate, vdda_gate_y), (mr_left, vdda_gate_y), (mr_left, mr_y["MR3"] + 0.15)], 0.2)

# clamp, in its own well with a tie
clamp_x, clamp_y = ox - 2.4, track["mid"] - 0.15
device("pmos", clamp_x, clamp_y, w="0.15u", l="0.13u", ng="1")
clamp_tie = (clamp_x + 0.435, clamp_y + 1.6)
device("ntap1", clamp_tie[0] - 0.5, clamp_tie[1] - 0.5, w="1u", l="1u")
shape("NWell", clamp_x - 0.31, clamp_y - 0.31, clamp_x + 1.18, clamp_tie[1] + 0.74)
wire("Metal1", [(clamp_x + 0.15, clamp_y + 0.15), (clamp_x + 0.15, clamp_tie[1])], 0.16)
wire("Metal2", [(right[1], track["mid"]), (clamp_x + 0.72, track["mid"])])
via(clamp_x + 0.72, track["mid"], "Metal1", "Metal2")
clamp_gate = (clamp_x + 0.435, clamp_y - 0.55)
shape("GatPoly", clamp_gate[0] - 0.065, clamp_gate[1], clamp_gate[0] + 0.065, clamp_y)
poly_contact(*clamp_gate)


# SUBSTRATE AND WELL RINGS
# One ptap ring around the driver and the switch with a bar between them, and an ntap
# ring around that.
driver, pins = draw_phase_driver(layout)
size = driver.dbbox()
middle = ox - 3.8                      # middle bar, left edge
driver_x = middle - MARGIN - size.width()
switch_bottom = vdda_gate_y - 0.6
driver_y = switch_bottom + MARGIN
ring = db.DBox(driver_x - MARGIN - TIE, switch_bottom - TIE,
               mr_x + 6.3 + TIE, max(oy + 2.4, driver_y + size.height() + MARGIN) + TIE)
tie_ring("ptap1", ring.left, ring.bottom, ring.right, ring.top, TIE)
device("ptap1", middle, ring.bottom + TIE, w=f"{TIE}u", l=f"{ring.height() - 2 * TIE:.3f}u")
well = ring.enlarged(WELL_GAP + WELL_TIE, WELL_GAP + WELL_TIE)
tie_ring("ntap1", well.left, well.bottom, well.right, well.top, WELL_TIE)
vss_y, vdda_y = ring.bottom + TIE / 2, well.top - WELL_TIE / 2
vss_top_y = ring.top - TIE / 2
for k in (0, 5):
    shape("Metal1", left[k] - 0.08, oy, right[k] + 0.08, vss_top_y)

# PHASE DRIVER
top.insert(db.DCellInstArray(driver.cell_index(), db.DTrans(driver_x - size.left, driver_y - size.bottom)))
pin = {name: box.to_dtype(layout.dbu).moved(db.DVector(driver_x - size.left, driver_y - size.bottom))
       for name, box in pins.items()}
shape("Metal1", pin["vss"].left, vss_y, pin["vss"].right, pin["vss"].center().y)
for k in range(4):
    x = round((pin["vdda"].left + (k + 0.5) * pin["vdda"].width() / 4) / 0.005) * 0.005
    via(x, pin["vdda"].center().y, "Metal1", "Metal2")
    via(x, vdda_y, "Metal1", "Metal2")
    wire("Metal2", [(x, pin["vdda"].center().y), (x, vdda_y)], 0.4)
sample = pin["sample"].center()
wire("Metal2", [(sample.x, sample.y), (well.left, sample.y)])


def route(start, column_x, end):
    """Driver pin on Metal2, a Metal3 column, then Metal4 to the target and down to Metal1."""
    wire("Metal2", [start, (column_x, start[1])])
    via(column_x, start[1], "Metal2", "Metal3")
    wire("Metal3", [(column_x, start[1]), (column_x, end[1])])
    via(column_x, end[1], "Metal3", "Metal4")
    wire("Metal4", [(column_x, end[1]), end])
    via(*end, "Metal1", "Metal4")


for net, column, end in (("ckb", ox - 4.0, ckb_entry), ("ck", ox - 3.3, ck_entry), ("clamp_n", ox - 2.6, clamp_gate)):
    centre = pin[net].center()
    route((centre.x, centre.y), column, end)
    label("Metal4", net, (column + end[0]) / 2, end[1])

# SUPPLIES
# MR1 and MR2 gates to the right bar, MR3 and the clamp well to the ntap ring
via(mr_gate, vss_gate_y, "Metal1", "Metal2")
wire("Metal2", [(mr_gate, vss_gate_y), (ring.right - TIE / 2, vss_gate_y)])
via(ring.right - TIE / 2, vss_gate_y, "Metal1", "Metal2")
via(mr_left, vdda_gate_y, "Metal1", "Metal2")
wire("Metal2", [(mr_left, vdda_gate_y), (mr_left, well.bottom + WELL_TIE / 2)], 0.4)
via(mr_left, well.bottom + WELL_TIE / 2, "Metal1", "Metal2")
via(*clamp_tie, "Metal1", "Metal2")
wire("Metal2", [clamp_tie, (clamp_tie[0], vdda_y)], 0.4)
via(clamp_tie[0], vdda_y, "Metal1", "Metal2")

# capacitor bottom plates: Metal5 sheet down to the ring's top bar, with a strap in
# case a short driver leaves that bar below the sheet
for x in (ox + 1.0, ox + 8.0):
    stack = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal1", "t_layer": "Metal5",
                                                         "vn_columns": 2, "vn_rows": 2})
    top.insert(db.DCellInstArray(stack.cell_index(), db.DTrans(x, vss_top_y)))
    shape("Metal5", x - 0.35, vss_top_y, x + 0.35, -sheet + 0.5)

# vin, down to the bottom edge
via(left[4], track["in"], "Metal2", "Metal3")
wire("Metal3", [(left[4], track["in"]), (left[4], well.bottom)], 0.4)

# PORTS
label("Metal3", "vin", left[4], well.bottom + 0.3)
label("TopMetal2", "hold", hold_x, hold_y + 3.0)
label("Metal2", "sample", well.left + 0.3, sample.y)
label("Metal1", "vdda", well.center().x, vdda_y)
label("Metal1", "vss", ring.center().x, vss_y)

origin = top.dbbox()
top.transform(db.DTrans(-origin.left, -origin.bottom))
layout.write(sys.argv[1])
print(f"hold_core: {origin.width():.2f} um x {origin.height():.2f} um")
