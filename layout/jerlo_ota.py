# Jerlo OTA layout
import os
import klayout.db as db

OUTPUT = "build/layout/jerlo_ota.gds"
UNIT_GAP = 1.6
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
WIRE = 0.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("jerlo_ota")
kit = db.Library.library_by_name("SG13_dev")
LAYERS = {name: layout.layer(number, 0) for name, number in [
    ("Activ", 1), ("GatPoly", 5), ("Cont", 6), ("Metal1", 8), ("Metal2", 10), ("pSD", 14), ("Via1", 19),
    ("Via2", 29), ("Metal3", 30), ("NWell", 31), ("ThickGateOx", 44), ("Via3", 49), ("Metal4", 50),
    ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126)]}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Pads follow each metal's direction and stay narrow, so they add no notch to a track and never
# make a wide line that needs the larger spacing.
PADS = [(0.29, 0.29), (0.5, 0.3), (0.3, 0.5), (0.5, 0.3), (0.5, 0.5)]


def box(layer, left, bottom, right, top_edge):
    top.shapes(LAYERS[layer]).insert(db.DBox(left, bottom, right, top_edge))


def centred(layer, x, y, size, height=None):
    height = size if height is None else height
    box(layer, x - size / 2, y - height / 2, x + size / 2, y + height / 2)


def via(level, x, y):
    """Via from Metal<level> to Metal<level+1> with pads on both metals."""
    centred("Via%d" % level, x, y, 0.19)
    for metal in (level, level + 1):
        centred(METALS[metal - 1], x, y, *PADS[metal - 1])


def stack(low, high, x, y):
    for level in range(low, high):
        via(level, x, y)


class Unit:
    """One PCell transistor whose fingers share a gate bar, a drain bar and a source bar."""

    def __init__(self, kind, finger, length, fingers, drain, gate, source):
        self.finger = finger
        self.nets = {"d": drain, "g": gate, "s": source}
        params = {"w": "%gu" % (finger * fingers), "l": "%gu" % length, "ng": str(fingers)}
        self.cell = layout.cell(layout.add_pcell_variant(kit, kit.layout().pcell_id(kind), params))
        activ = db.Region(self.cell.begin_shapes_rec(layout.layer(1, 0))).merged().bbox()
        self.width = activ.width() * layout.dbu
        stripes = db.Region(self.cell.begin_shapes_rec(layout.layer(8, 0))).merged()
        self.stripes = sorted(b.bbox().center().x * layout.dbu for b in stripes.each())
        gates = db.Region(self.cell.begin_shapes_rec(layout.layer(5, 0))).merged()
        self.gates = sorted((b.bbox().left * layout.dbu, b.bbox().right * layout.dbu) for b in gates.each())

    def place(self, x, y):
        """Place at Activ corner (x, y) and return {terminal: (stub x, stub top y)}."""
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(x, y)))
        height = self.finger

        # tie the gates together above the channel
        gate_left, gate_right = x + self.gates[0][0], x + self.gates[-1][1]
        box("GatPoly", gate_left, y + height + 0.15, gate_right, y + height + 0.65)
        for left, right in self.gates:
            centred("Cont", x + (left + right) / 2, y + height + 0.4, 0.16)
        gate_x = x + self.width + 0.6
        box("Metal1", x + (self.gates[0][0] + self.gates[0][1]) / 2 - 0.13, y + height + 0.27,
            gate_x + 0.145, y + height + 0.53)
        stack(1, 3, gate_x, y + height + 0.4)

        # collect the drains below the diffusion
        drains = [x + s for s in self.stripes[1::2]]
        for stripe in drains:
            box("Metal1", stripe - 0.08, y - 0.55, stripe + 0.08, y)
        box("Metal1", drains[0] - 0.13, y - 0.55, drains[-1] + 0.13, y - 0.29)
        stack(1, 3, drains[0], y - 0.42)

        # collect the sources on Metal2 across the middle
        sources = [x + s for s in self.stripes[0::2]]
        for stripe in sources:
            via(1, stripe, y + height / 2)
        box("Metal2", sources[0] - 0.15, y + height / 2 - 0.15, sources[-1] + 0.15, y + height / 2 + 0.15)
        via(2, sources[0], y + height / 2)
        return {"g": (gate_x, y + height + 0.4), "d": (drains[0], y - 0.42), "s": (sources[0], y + height / 2)}


class Block:
    """Rows of units, each over a channel of Metal2 tracks that Metal3 trunks join at the right."""

    def __init__(self, right):
        self.tracks = {}
        self.y = 0.0
        self.right = right
        self.group_left = right

    def row(self, units, tie, tie_net, gap=UNIT_GAP):
        tallest = max(unit.finger for unit in units)
        bottom = self.y - tallest - 0.65
        nets = [net for unit in units for net in unit.nets.values() if net != tie_net]
        nets = list(dict.fromkeys(nets)) + [tie_net]
        track_y = {net: bottom - 1.2 - TRACK_PITCH * index for index, net in enumerate(nets)}

        # Align every row on the right, next to the trunks, to keep the tracks of the small
        # devices short. Their nets (n1, n2, out) are the ones where wiring capacitance counts.
        start = self.right - sum(unit.width + gap + 0.6 for unit in units)
        self.group_left = min(self.group_left, start)

        # place the units and drop their stubs onto the tracks
        x = start
        for unit in units:
            ends = unit.place(x, bottom)
            for terminal, (stub_x, stub_y) in ends.items():
                net = unit.nets[terminal]
                box("Metal3", stub_x - WIRE / 2, track_y[net] - 0.2, stub_x + WIRE / 2, stub_y + 0.19)
                via(2, stub_x, track_y[net])
                self.tracks.setdefault(net, []).append((track_y[net], stub_x))
            x += unit.width + gap + 0.6

        # run the tie under its own track
        tie_y = track_y[tie_net]
        self.tie(tie, start - 0.5, tie_y, x - gap)
        self.y = tie_y - 1.7

    def tie(self, kind, left, y, right):
        box("Activ", left, y - 0.3, right, y + 0.3)
        if kind == "ptap":
            box("pSD", left - 0.18, y - 0.48, right + 0.18, y + 0.48)
        box("Metal1", left, y - 0.2, right, y + 0.2)
        count = int((right - left - 0.3) / 0.5)
        for index in range(count + 1):
            centred("Cont", left + 0.15 + index * 0.5, y, 0.16)
        for index in range(int((right - left - 0.4) / 3.0) + 1):
            via(1, left + 0.2 + index * 3.0, y)
        box("Metal2", left, y - WIRE / 2, right, y + WIRE / 2)

    def gap(self, space):
        self.y -= space
        self.group_left = self.right


def trunks(tracks, left):
    """Join each net's tracks with one Metal3 trunk; return {net: trunk x}."""
    places = {}
    nearest = ["n1", "n2", "n2m", "out", "fold_p", "fold_n"]

    # Put the input trunks last, beside vss and each other. Beside a net that follows VDD, such
    # as mir, one input picked up 4.2 fF that the other lacked, which cost 10 dB of supply rejection.
    outermost = ["vss", "inn", "inp"]
    middle = sorted(set(tracks) - set(nearest) - set(outermost))
    for index, net in enumerate(nearest + middle + outermost):
        x = left + index * TRUNK_PITCH
        places[net] = x
        ys = sorted({y for y, _ in tracks[net]})
        for y in ys:
            start = min(stub for track_y, stub in tracks[net] if track_y == y)
            box("Metal2", start - WIRE / 2, y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
            via(2, x, y)
        box("Metal3", x - WIRE / 2, ys[0] - 0.2, x + WIRE / 2, ys[-1] + 0.2)
    return places


def pmos(finger, length, fingers, drain, gate, source):
    return Unit("pmos", finger, length, fingers, drain, gate, source)


def nmos(finger, length, fingers, drain, gate, source):
    return Unit("nmos", finger, length, fingers, drain, gate, source)


def pmos_hv(finger, length, fingers, drain, gate, source):
    return Unit("pmosHV", finger, length, fingers, drain, gate, source)


# size the block on its widest row, six folding sink units
sink = Unit("nmos", 1, 8, 8, "fold_p", "vbn", "vss")
block = Block(6 * (sink.width + UNIT_GAP + 0.6))

# place the second stage and output NMOS on top, beside their PMOS loads
print("jerlo_ota: placing the second stage")
block.row([nmos(2, 2, 1, "n2m", "n2m", "vss"), nmos(2, 2, 1, "n2", "n2m", "vss"),
           nmos(0.5, 5, 1, "n2", "n2", "vss"), nmos(3, 2, 1, "out", "n2", "vss")], "ptap", "vss")
block.gap(3.0)

# place the PMOS side: tail, second stage loads, cascodes, mirror stacks
print("jerlo_ota: placing the PMOS rows")
pmos_top = block.y
block.row([pmos(2, 8, 8, "tail", "vbp", "vdd"), pmos(2, 8, 1, "n2", "vbp", "vdd"),
           pmos(1, 4, 1, "n2m", "n1", "vdd"), pmos(1, 4, 4, "out", "n1", "vdd"),
           pmos(1, 0.5, 1, "n1", "hold_n", "mir")], "ntap", "vdd")
casp_p, casp_n = ("n1", "vbpc", "src_p"), ("mir", "vbpc", "src_n")
block.row([pmos(8, 4, 2, *net) for net in (casp_p, casp_n, casp_n, casp_p)], "ntap", "vdd")
for stage in range(6, 0, -1):
    side_p = ("src_p" if stage == 6 else "mir_p_%d" % stage, "mir", "vdd" if stage == 1 else "mir_p_%d" % (stage - 1))
    side_n = ("src_n" if stage == 6 else "mir_n_%d" % stage, "mir", "vdd" if stage == 1 else "mir_n_%d" % (stage - 1))
    block.row([pmos(6, 6, 2, *net) for net in (side_p, side_n) * 3], "ntap", "vdd")
pmos_bottom, pmos_left = block.y + 0.5, block.group_left

# place the input pair common-centroid, dummies at the row ends
print("jerlo_ota: placing the input pair")
block.gap(3.0)
pair_top = block.y
dummy = ("tail", "tail", "tail")
for index in range(4):
    pattern = "ABBAABBAABBA" if index % 2 == 0 else "BAABBAABBAAB"
    units = [pmos_hv(10, 0.95, 4, *({"A": ("fold_p", "inp", "tail"), "B": ("fold_n", "inn", "tail")}[side]))
             for side in pattern]
    block.row([pmos_hv(10, 0.95, 2, *dummy)] + units + [pmos_hv(10, 0.95, 2, *dummy)], "ntap", "tail")
pair_bottom, pair_left = block.y + 0.5, block.group_left

# place the NMOS side: cascodes, then the folding sinks interdigitated
print("jerlo_ota: placing the NMOS rows")
block.gap(3.0)
block.row([nmos(8, 4, 1, "n1", "vbnc", "fold_p"), nmos(8, 4, 1, "mir", "vbnc", "fold_n")], "ptap", "vss")
for stage in range(8, 0, -1):
    side_p = ("fold_p" if stage == 8 else "fold_p_%d" % stage, "vbn", "vss" if stage == 1 else "fold_p_%d" % (stage - 1))
    side_n = ("fold_n" if stage == 8 else "fold_n_%d" % stage, "vbn", "vss" if stage == 1 else "fold_n_%d" % (stage - 1))
    block.row([nmos(1, 8, 8, *net) for net in (side_p, side_n) * 3], "ptap", "vss")
    block.row([nmos(1, 8, 8, *net) for net in (side_n, side_p) * 3], "ptap", "vss")

# draw the wells over the PMOS rows and thick oxide over the pair
box("NWell", pmos_left - 1.5, pmos_bottom, block.right, pmos_top + 1.0)
box("NWell", pair_left - 1.5, pair_bottom, block.right, pair_top + 1.0)
box("ThickGateOx", pair_left - 1.5, pair_bottom, block.right, pair_top + 1.0)

# join the tracks on trunks
print("jerlo_ota: wiring %d nets and Cm" % len(block.tracks))
trunk_left = block.right + 3.0
places = trunks(block.tracks, trunk_left)
places["cm"] = max(places.values()) + TRUNK_PITCH
trunk_right = places["cm"] + 3.0

# place Cm beside the trunks, top plate up to n1 and bottom plate out to cm
side = 36.5
cap = layout.add_pcell_variant(kit, kit.layout().pcell_id("cmim"), {"w": "36.5u", "l": "36.5u"})
cap_x, cap_y = trunk_right + 6.0, pmos_top - side - 10.0
top.insert(db.DCellInstArray(cap, db.DTrans(cap_x, cap_y)))
box("TopMetal1", cap_x + side / 2 - 2.0, cap_y + side - 1.0, cap_x + side / 2 + 2.0, cap_y + side + 6.0)
box("Metal5", cap_x + side / 2 - 1.5, cap_y + side + 2.5, cap_x + side / 2 + 1.5, cap_y + side + 5.5)
centred("TopVia1", cap_x + side / 2, cap_y + side + 4.0, 0.42)
via(4, cap_x + side / 2, cap_y + side + 4.0)
box("Metal4", places["n1"] - 0.15, cap_y + side + 3.85, cap_x + side / 2, cap_y + side + 4.15)
via(3, places["n1"], cap_y + side + 4.0)
n1_low = min(y for y, _ in block.tracks["n1"])
box("Metal3", places["n1"] - 0.15, n1_low, places["n1"] + 0.15, cap_y + side + 4.2)
box("Metal5", cap_x - 4.0, cap_y + 2.0, cap_x - 0.5, cap_y + 5.0)
via(4, cap_x - 2.0, cap_y + 3.5)
box("Metal4", places["cm"] - 0.15, cap_y + 3.35, cap_x - 2.0, cap_y + 3.65)
via(3, places["cm"], cap_y + 3.5)
box("Metal3", places["cm"] - 0.15, cap_y + 3.3, places["cm"] + 0.15, cap_y + 6.0)

# label the ports on their trunks
for net in ["vdd", "vss", "inp", "inn", "out", "cm", "vbp", "vbpc", "vbn", "vbnc", "hold_n"]:
    ys = [y for y, _ in block.tracks.get(net, [])] or [cap_y + 3.5]
    top.shapes(LAYERS["Metal3"]).insert(db.DText(net, db.DTrans(places[net], max(ys))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print("jerlo_ota: %.1f x %.1f um written to %s" % (top.dbbox().width(), top.dbbox().height(), OUTPUT))
