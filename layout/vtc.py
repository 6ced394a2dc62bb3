import os
import sys

if "PDK_ROOT" not in os.environ:
    sys.exit("vtc.py: PDK_ROOT is not set")
KLAYOUT_PATH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KLAYOUT_PATH
sys.path.append(os.path.join(KLAYOUT_PATH, "python"))
sys.path.append(os.path.join(KLAYOUT_PATH, "python", "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = "build/gds"
PITCH = 0.6   # channel track pitch
TRACK = 0.3   # channel track width
GAP = 0.8     # device to device in a row
WELL_GAP = 2.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "nBuLay": (32, 0),
}

# INPUT UNITS PER VTC
# Each slot is (drain, gate), in a common-centroid order for every group.
M, P = ("SP", "INM"), ("SM", "INP")
UNITS = {
    "vtc_lo": [M, P, ("SM", "VDD"), M, M, ("SM", "VDD"), P, M],
    "vtc_mid": [M, P, P, ("SP", "VDD"), ("SM", "VDD"), M, M, P],
    "vtc_hi": [P, M, ("SP", "VDD"), P, P, ("SP", "VDD"), M, P],
}
SKEW = {"vtc_lo": ("SP", 1.68), "vtc_mid": None, "vtc_hi": ("SM", 1.98)}   # node and width
PORTS = "VDD VSS INP INM FIRE IBIAS SEARCH T3 T2 T1 T0 OUTP OUTM".split()
# Inner nets that benches probe. Under a layout fault only labelled nets keep their names, and
# the boost bench holds the boost tail off through RELEASE.
PROBED = ["RELEASE"]
TRIM_PORTS = "VDD VSS SP SM SEARCH T3 T2 T1 T0".split()
PAIRS = [("SP", "SM"), ("AP", "AM"), ("OUTP", "OUTM")]

# The extraction gives the first-metal area and perimeter of a net to one of its transistors as
# source or drain junction. SP and SM therefore leave their strips and gate bars on third metal.
THIRD_METAL = {"SP", "SM"}

# DEVICES OF THE SUPPLY WELL AND THE NMOS ROW
# The P and M halves of the output stages and the release gate mirror about the FIRE device
# between them.
SUPPLY_PMOS = [   # w, l, ng, drain, gate, source
    (4, 0.13, 1, "FIREB", "FIRE", "VDD"),
    (20, 0.13, 4, "TAIL", "FIREB", "TAILS"),
    (8, 0.13, 2, "SBS", "RELEASE", "VDD"),
    (16, 0.3, 4, "SB", "IBIAS", "SBS"),
    (44, 0.3, 8, "TAILS", "IBIAS", "VDD"),
    (2, 0.3, 1, "IBIAS", "IBIAS", "VDD"),
    (0.3, 0.13, 1, "RELEASE", "AP", "VDD"),
    (0.5, 0.13, 1, "AP", "FIRE", "VDD"),
    (1.8, 0.13, 1, "OUTP", "AP", "VDD"),
    (0.3, 0.13, 1, "RELEASE", "FIRE", "VDD"),
    (1.8, 0.13, 1, "OUTM", "AM", "VDD"),
    (0.5, 0.13, 1, "AM", "FIRE", "VDD"),
    (0.3, 0.13, 1, "RELEASE", "AM", "VDD"),
]
NMOS = [   # w, drain, gate, source
    (1, "OUTP", "AP", "VSS"),
    (4, "AP", "SP", "VSS"),
    (1, "SP", "FIREB", "VSS"),
    (2, "FIREB", "FIRE", "VSS"),
    (1, "SM", "FIREB", "VSS"),
    (4, "AM", "SM", "VSS"),
    (1, "OUTM", "AM", "VSS"),
    (1.5, "RELEASE", "AP", "REL1"),
    (1.5, "REL1", "AM", "REL2"),
    (1.5, "REL2", "FIRE", "VSS"),
]

# CHANNELS
# Tracks are listed from the row outward, and "" leaves a track empty. SP and SM have TAIL or an
# empty track between them. AP and AM, and OUTP and OUTM, have a common net between them and empty
# tracks outside, so both nodes of a pair see the same neighbours.
CHANNELS_VTC = {
    "a_gate": ["SP", "", "SM", "", "TAIL", "INM", "INP", "VDD", "FIREB", "RELEASE", "", "AP", "FIRE", "AM",
               "", "IBIAS"],
    "a_sd": ["SP", "TAIL", "SM", "", "", "SB", "SBS", "FIREB", "IBIAS", "", "AP", "VDD", "AM", "",
             "OUTP", "RELEASE", "OUTM", "", "TAILS"],
    "b_sd": ["SP", "", "SM", "", "AP", "FIREB", "AM", "", "OUTP", "RELEASE", "OUTM", "", "REL1", "REL2",
             "VSS"],
    "b_gate": ["SP", "", "SM", "", "AP", "FIRE", "AM", "", "FIREB", "VDD", "VSS", "T3", "T2", "T1", "T0",
               "SEARCH"],
}
CHANNELS_TRIM = {
    "b_sd": ["SP", "SM"],
    "b_gate": ["T0", "T1", "T2", "T3", "SEARCH", "VDD", "VSS"],
}


class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.terminals = []   # (net, x, y, channel, stub width, via at start)
        self.obstacles = []   # third-metal stubs: x, bottom, top
        self.x = {"a": 0.0, "b": 0.0}
        self.y = {"a": 0.0, "b": 0.0}

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, mirror=False, **params):
        variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DCplxTrans(1, 0, mirror, x, y)))
        return variant

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYERS[layer])
        return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box()]

    def via(self, level, x, y, pad=0.29):
        self.square(f"Via{level}", x, y, 0.19)
        self.square(f"Metal{level}", x, y, pad)
        self.square(f"Metal{level + 1}", x, y, pad)

    # MOS DEVICE
    # Strips alternate source and drain from the left. Row a holds PMOS with strips down and the gate
    # bar up, row b holds NMOS mirrored, with strips up and the gate bar down.
    def mos(self, kind, row, w, l, ng, d, g, s):
        x0, y0 = self.x[row], self.y[row]
        sign = 1 if row == "a" else -1
        device = self.pcell(kind, x0, y0, mirror=(row == "b"), w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        strips = sorted({(b.left + b.right) / 2 for b in self.boxes(device, "Metal1")})
        fingers = sorted({(b.left + b.right) / 2 for b in self.boxes(device, "GatPoly")})
        y_poly = max(b.top for b in self.boxes(device, "GatPoly"))
        y_strip = min(b.bottom for b in self.boxes(device, "Metal1")) + 0.05
        for index, x in enumerate(strips):
            net = s if index % 2 == 0 else d
            self.terminals.append((net, x0 + x, y0 + sign * y_strip, row + "_sd", 0.16, False))

        # Gate bar with one contact on every finger
        half = max(l, 0.3) / 2
        self.box("GatPoly", x0 + fingers[0] - half, y0 + sign * (y_poly - 0.01),
                 x0 + fingers[-1] + half, y0 + sign * (y_poly + 0.32))
        for x in fingers:
            self.square("Cont", x0 + x, y0 + sign * (y_poly + 0.16), 0.16)
        self.box("Metal1", x0 + fingers[0] - 0.13, y0 + sign * (y_poly + 0.03),
                 x0 + fingers[-1] + 0.13, y0 + sign * (y_poly + 0.29))
        x_gate = x0 + (fingers[0] + fingers[-1]) / 2
        self.terminals.append((g, x_gate, y0 + sign * (y_poly + 0.16), row + "_gate", 0.2, False))
        self.x[row] = x0 + max(b.right for b in self.boxes(device, "Activ")) + GAP

    def tap(self, row, net, channel=None):
        x0, y0 = self.x[row], self.y[row]
        if row == "a":
            self.pcell("ntap1", x0, y0, w="1u", l="0.78u")
            self.terminals.append((net, x0 + 0.5, y0 + 0.2, channel or "a_sd", 0.2, False))
            self.x[row] = x0 + 1.0 + GAP
        else:
            self.pcell("ptap1", x0, y0, mirror=True, w="0.78u", l="0.78u")
            self.terminals.append((net, x0 + 0.39, y0 - 0.2, channel or "b_sd", 0.2, False))
            self.x[row] = x0 + 0.78 + GAP

    # The buried layer is drawn over the whole well because the deck's generated one, unioned with
    # the one in each ntap1, leaves notches under NBL.a.
    def well(self, x_start, height):
        for layer in ("NWell", "nBuLay"):
            self.box(layer, x_start - 0.35, -0.35, self.x["a"] - GAP + 0.35, height + 0.35)

    # CHANNEL WIRING
    # Every terminal drops a first-metal stub to its net's track in its channel, with a via there.
    def wire(self, channels, origins, risers, extra=()):
        tracks = {}
        for channel, nets in channels.items():
            step = PITCH if channel in ("a_gate", "b_sd") else -PITCH
            for index, net in enumerate(nets):
                tracks[(channel, net)] = origins[channel] + step * index
        used = {}
        placed = list(self.obstacles)
        for net, x, y, channel, width, via_at_start in self.terminals:
            y_track = tracks[(channel, net)]
            if net in THIRD_METAL:
                if not via_at_start:
                    # pads sized for the minimum first- and second-metal areas
                    self.via(1, x, y)
                    across, along = (0.2, 0.145) if width > 0.16 else (0.145, 0.2)
                    self.box("Metal1", x - across, y - along, x + across, y + along)
                    self.box("Metal2", x - 0.25, y - 0.145, x + 0.25, y + 0.145)
                self.via(2, x, y)
                self.box("Metal3", x - 0.1, y, x + 0.1, y_track)
                self.via(2, x, y_track)
                placed.append((x, min(y, y_track) - 0.2, max(y, y_track) + 0.2))
                self.obstacles.append(placed[-1])
            else:
                self.box("Metal1", x - width / 2, y, x + width / 2, y_track)
                self.via(1, x, y_track)
                if via_at_start:
                    self.via(1, x, y)
            used.setdefault((channel, net), []).append(x)
        for channel, net, x in extra:
            used.setdefault((channel, net), []).append(x)

        # Risers
        # A net on several channels rises at its given place, or else near the middle of its terminals.
        channels_of = {}
        for channel, net in used:
            channels_of.setdefault(net, []).append(channel)
        for net in sorted(channels_of, key=lambda net: net not in risers):
            if len(channels_of[net]) < 2:
                continue
            levels = [tracks[(channel, net)] for channel in channels_of[net]]
            low, high = min(levels) - 0.2, max(levels) + 0.2
            xs = sorted(x for channel in channels_of[net] for x in used[(channel, net)])
            x = risers.get(net, xs[len(xs) // 2])
            while any(abs(x - other) < 0.8 and low < top and high > bottom for other, bottom, top in placed):
                x += 0.8
            placed.append((x, low, high))
            self.box("Metal3", x - 0.15, low, x + 0.15, high)
            for channel, level in zip(channels_of[net], levels):
                self.square("Via2", x, level, 0.19)
                used[(channel, net)].append(x)

        # Both nodes of a pair get tracks of the same span in every channel, so they see the same wire.
        for first, second in PAIRS:
            for channel in channels:
                if (channel, first) in used and (channel, second) in used:
                    span = used[(channel, first)] + used[(channel, second)]
                    used[(channel, first)] += [min(span), max(span)]
                    used[(channel, second)] += [min(span), max(span)]

        ends = {}
        for (channel, net), xs in used.items():
            y = tracks[(channel, net)]
            self.box("Metal2", min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)
            ends[(channel, net)] = (min(xs) - 0.3, max(xs) + 0.3, y)
        return ends

    def label(self, net, x, y):
        self.box("Metal2.pin", x, y - TRACK / 2, x + 0.3, y + TRACK / 2)
        text = db.DText(net, db.DTrans(x + 0.15, y))
        self.cell.shapes(self.layout.layer(*LAYERS["Metal2.text"])).insert(text)


# TRIM
# Weights on SP from the smallest, then the loads on SM, and the ports at the right end next to the
# VTC's own NMOS. The taps go down to the gate channel, so the trim has no VSS track on top.
def draw_trim(layout):
    trim = Cell(layout, "vtc_trim")
    trim.tap("b", "VSS", "b_gate")
    for bit, ng in enumerate([1, 2, 4, 8]):
        trim.mos("nmos", "b", 0.3 * ng, 0.7, ng, "SP", f"T{bit}", "SP")
    trim.mos("nmos", "b", 0.96, 0.7, 2, "SP", "VDD", "SP")
    trim.tap("b", "VSS", "b_gate")
    trim.mos("nmos", "b", 0.96, 0.7, 2, "SM", "VDD", "SM")
    trim.mos("nmos", "b", 0.15, 0.7, 1, "SM", "SEARCH", "SM")
    trim.mos("nmos", "b", 2.1, 0.7, 7, "SM", "VSS", "SM")
    trim.mos("nmos", "b", 2.4, 0.7, 8, "SM", "VDD", "SM")
    trim.tap("b", "VSS", "b_gate")
    ports = {net: trim.x["b"] + 0.6 * index for index, net in enumerate(TRIM_PORTS)}
    extra = [("b_sd" if net in ("SP", "SM") else "b_gate", net, x) for net, x in ports.items()]
    ends = trim.wire(CHANNELS_TRIM, {"b_sd": 1.2, "b_gate": -2.0}, {}, extra)
    points = {}
    for channel, net, x in extra:
        trim.label(net, ends[(channel, net)][0], ends[(channel, net)][2])
        points[net] = (x, ends[(channel, net)][2])
    return trim, points


def draw_vtc(layout, name, trim, trim_points):
    vtc = Cell(layout, name)

    # INPUT ARRAY
    # One dummy unit at each end has every terminal on TAIL, so LVS drops it as shorted.
    start = vtc.x["a"]
    vtc.tap("a", "TAIL")
    vtc.mos("pmos", "a", 16, 0.13, 4, "TAIL", "TAIL", "TAIL")
    for drain, gate in UNITS[name]:
        vtc.mos("pmos", "a", 16, 0.13, 4, drain, gate, "TAIL")
    vtc.mos("pmos", "a", 16, 0.13, 4, "TAIL", "TAIL", "TAIL")
    vtc.tap("a", "TAIL")
    vtc.well(start, 4.0)
    risers = {"SP": vtc.x["a"] + 0.1, "SM": vtc.x["a"] + 1.9}

    # BOOST PAIR AND DIODES
    # Halves in the order BP LP BM LM LM BM LP BP, in their own well at SB
    vtc.x["a"] += WELL_GAP
    start = vtc.x["a"]
    vtc.tap("a", "SB")
    halves = {"BP": ("SP", "SM", 2), "LP": ("SP", "SP", 0.25), "BM": ("SM", "SP", 2), "LM": ("SM", "SM", 0.25)}
    for half in ["BP", "LP", "BM", "LM", "LM", "BM", "LP", "BP"]:
        drain, gate, w = halves[half]
        vtc.mos("pmos", "a", w, 0.13, 1, drain, gate, "SB")
    vtc.tap("a", "SB")
    vtc.well(start, 2.0)

    # SUPPLY WELL
    vtc.x["a"] += WELL_GAP
    start = vtc.x["a"]
    vtc.tap("a", "VDD")
    for w, l, ng, drain, gate, source in SUPPLY_PMOS:
        vtc.mos("pmos", "a", w, l, ng, drain, gate, source)
    vtc.tap("a", "VDD")
    vtc.well(start, 5.5)

    # NMOS ROW
    # The trim sits first, under the unit array whose drains it loads, and low enough that its own
    # tracks clear the channel above it.
    y_sd = -1.0 - (len(CHANNELS_VTC["a_sd"]) + len(CHANNELS_VTC["b_sd"]) - 2) * PITCH - 0.8
    vtc.y["b"] = y_sd - 1.0
    y_trim = vtc.y["b"] - 2.2
    vtc.cell.insert(db.DCellInstArray(trim.cell.cell_index(), db.DTrans(db.DVector(0, y_trim))))
    vtc.obstacles = [(x, bottom + y_trim, top + y_trim) for x, bottom, top in trim.obstacles]
    for net, (x, y) in trim_points.items():
        channel = "b_sd" if net in ("SP", "SM") else "b_gate"
        vtc.terminals.append((net, x, y_trim + y, channel, 0.2, True))
    vtc.x["b"] = trim.x["b"] + 0.6 * len(TRIM_PORTS) + GAP
    vtc.tap("b", "VSS")
    for w, drain, gate, source in NMOS:
        vtc.mos("nmos", "b", w, 0.13, 1, drain, gate, source)
    if SKEW[name]:
        node, width = SKEW[name]
        vtc.mos("nmos", "b", width, 0.7, 4, node, "VDD", node)
    vtc.tap("b", "VSS")

    # WIRING
    origins = {"a_gate": 6.8, "a_sd": -1.0, "b_sd": y_sd, "b_gate": y_trim - 8.6}
    ends = vtc.wire(CHANNELS_VTC, origins, risers)
    labelled = set()
    for channel, net in ends:
        if net in PORTS + PROBED and net not in labelled:
            vtc.label(net, ends[(channel, net)][0], ends[(channel, net)][2])
            labelled.add(net)

    return vtc


# PICTURE
# Called with --png FILE, the script also renders vtc_mid for the layout note.
def render(gds, png):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.set_config("background-color", "#ffffff")
    view.load_layer_props(os.path.join(KLAYOUT_PATH, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1400, 800)


def main():
    os.makedirs(OUT, exist_ok=True)
    for name in ["vtc_trim"] + list(UNITS):
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        trim, points = draw_trim(layout)
        if name != "vtc_trim":
            draw_vtc(layout, name, trim, points)
        layout.write(os.path.join(OUT, f"{name}.gds"))
    if "--png" in sys.argv:
        render(os.path.join(OUT, "vtc_mid.gds"), sys.argv[sys.argv.index("--png") + 1])


if __name__ == "__main__":
    main()
