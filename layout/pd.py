# ----------------------------------------------------------------------
# pd.py  gdstk layout of the multi-point phase detector
# ----------------------------------------------------------------------
import argparse
import os
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------
# Layers and rules (um)
# ----------------------------------------------------------------------
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL   = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
PIN     = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT    = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}
VIA     = {1: (19, 0), 2: (29, 0), 3: (49, 0)}

GRID       = 0.005
CUT        = 0.16                  # contact
VIA_SIZE   = 0.19
WIRE       = 0.20                  # Metal2 to Metal4 wires
PIN_PITCH  = 0.51                  # least distance between two verticals
TRACK      = 0.70                  # Metal3 track pitch, wide against coupling
PART_GAP   = 0.40
RAIL_GAP   = 0.60
RAIL       = 1.40
STRAP      = 1.40
TAP_PITCH  = 6.0
PIN_Y      = 0.25                  # via on a source or drain strip
GATE_Y     = -0.32                 # gate contact below the active
BAR        = (-0.52, -0.12)        # gate bar, kept 0.12 clear of the active

PORTS = ["dp", "dn", "ckp", "ckn", "upp", "upn", "dnp", "dnn",
         "rdp", "rdn", "vbn", "vdd", "vss"]
PROBED = ["x", "xn"]
CENTRED = ["c", "cbar", "d", "dbar"]
# The first flip-flop's master decides the detector's phase, so its
# outputs take the top of the channel between quiet nets: each half then
# sees the same neighbours, and no clock kick shifts the decision
# towards one data polarity.
STACK = ["vss", "xff1.m", "vdd", "xff1.mn", "vbn"]
# A clock track beside only one data half kicks it at every sampling edge
# and moves the decision one way for rising and the other way for
# falling data, so the data halves keep off the tracks of the clocks and
# of the latch and buffer nodes that swing with them.
CLOCKS = {"ckp", "ckn", "c", "cbar", "vck", "cl", "cln", "clkg", "clkgn"}
QUIET = {"d", "dbar"}
SCHEMATICS = ["pd", "mcml_dff", "mcml_latch", "mcml_xor", "mcml_and", "mcml_buf"]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------
def read_subcircuits():
    cells = {}
    for name in SCHEMATICS:
        current = None
        for raw in (ROOT / "spice" / f"{name}.sp").read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                cells[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "xX":
                cells[current][1].append(words)
    return cells


def flatten(cells, cell, prefix, netmap, devices):
    ports, instances = cells[cell]
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        model = nodes.pop()
        nets = [netmap.get(node, prefix + node) for node in nodes]
        path = prefix + words[0]
        if model in cells:
            inner = dict(zip(cells[model][0], nets))
            flatten(cells, model, path + ".", inner, devices)
        elif model != "cparasitic":
            devices[path] = (model, nets, params)
    return devices


def differential_pairs(cells, cell, prefix, netmap):
    """Nets joined by a cell's signal ports, taken two by two in order."""
    ports, instances = cells[cell]
    signals = ports[:ports.index("vbn")] if "vbn" in ports else []
    pairs = {}
    for first, second in zip(signals[::2], signals[1::2]):
        pair = (netmap[first], netmap[second])
        if not set(pair) & {"vdd", "vss"}:
            pairs.setdefault(frozenset(pair), pair)
    for words in instances:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in cells:
            nets = [netmap.get(node, prefix + node) for node in nodes]
            inner = differential_pairs(cells, model, prefix + words[0] + ".",
                                       dict(zip(cells[model][0], nets)))
            for key, pair in inner.items():
                pairs.setdefault(key, pair)
    return pairs


def microns(text):
    return float(text.rstrip("u"))


# ----------------------------------------------------------------------
# Kit devices
# ----------------------------------------------------------------------
class Kit:
    """PCells drawn by KLayout one at a time, then read into gdstk."""

    def __init__(self):
        root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
        sys.path += [root, root + "/pycell4klayout-api/source/python"]
        import klayout.db
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = klayout.db
        self.cells = {}
        self.shapes = {}

    def device(self, kind, **params):
        key = (kind,) + tuple(sorted(params.items()))
        if key in self.cells:
            return self.cells[key], self.shapes[key]
        name = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        name = name.replace(".", "p").replace("u", "")
        layout = self.db.Layout()
        made = layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        flat = layout.create_cell(name)
        flat.copy_tree(made)
        shapes = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            found = []
            for shape in flat.shapes(index).each():
                if not shape.is_text():
                    box = shape.bbox()
                    found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
            shapes[(info.layer, info.datatype)] = found
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, name + ".gds")
            layout.write(path, self.db.SaveLayoutOptions())
            library = gdstk.read_gds(path)
        cell = next(c for c in library.cells if c.name == name)
        self.cells[key] = cell
        self.shapes[key] = shapes
        return cell, shapes


# ----------------------------------------------------------------------
# Parts of a row
# ----------------------------------------------------------------------
# Every part is drawn with its pins at the bottom, facing the routing
# channel, and its supplies at the top; the lower row is its mirror.
class Part:
    def __init__(self):
        self.refs = []
        self.shapes = []
        self.pins = []                 # (x, y, net)
        self.to_vss = []               # (x, y) Metal1 strips up to the rail
        self.to_vdd = []               # (x, y) Metal2 stubs up to the rail
        self.left = 0.0
        self.right = 0.0
        self.top = 0.0


def mos_part(kit, w, l, ng, strips, gate, dummy=False, gate_left=False):
    """strips: one net per source or drain strip, left to right."""
    cell, shapes = kit.device("nmos", w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    part = Part()
    part.refs.append(cell)
    metal = sorted(shapes[(8, 0)])
    fingers = sorted(shapes[(5, 0)])
    active = max(shapes[(1, 0)], key=lambda box: box[2] - box[0])
    centres = [(box[0] + box[2]) / 2 for box in metal]
    assert len(centres) == len(strips)
    height = active[3]
    pitch = centres[1] - centres[0]
    part.top = height
    if gate_left:
        gate_x = centres[0] - max(pitch, PIN_PITCH)
        part.left = gate_x - 0.15
        part.right = centres[-1] + 0.15
        bar = (gate_x - 0.15, fingers[-1][2])
    else:
        gate_x = centres[-1] + max(pitch, PIN_PITCH)
        part.right = gate_x + 0.15
        bar = (fingers[0][0], gate_x + 0.15)

    # gate bar and contact
    part.shapes.append((GATPOLY, bar[0], BAR[0], bar[1], BAR[1]))
    part.shapes.append((CONT, gate_x - CUT / 2, GATE_Y - CUT / 2, gate_x + CUT / 2, GATE_Y + CUT / 2))
    part.shapes.append((METAL[1], gate_x - 0.13, BAR[0], gate_x + 0.13, BAR[1]))
    if dummy:
        # gate pad joined to the strips, all on the ground rail
        part.shapes.append((METAL[1], metal[0][0], BAR[0], gate_x + 0.13, 0.05))
    else:
        part.pins.append((gate_x, GATE_Y, gate))

    for x, net in zip(centres, strips):
        if net == "vss":
            part.to_vss.append((x, height))
        else:
            part.shapes.append((METAL[1], x - 0.145, PIN_Y - 0.19, x + 0.145, PIN_Y + 0.19))
            part.pins.append((x, PIN_Y, net))
    return part


def res_part(kit, w, l, bottom, top):
    cell, shapes = kit.device("rppd", w=f"{w:g}u", l=f"{l:g}u")
    part = Part()
    part.refs.append(cell)
    pads = sorted(shapes[(8, 0)], key=lambda box: box[1])
    low, high = pads[0], pads[-1]
    middle = (low[0] + low[2]) / 2
    part.left, part.right = -0.25, w + 0.25
    part.pins.append((middle, (low[1] + low[3]) / 2, bottom))
    top_y = (high[1] + high[3]) / 2
    part.top = high[3]
    if top == "vdd":
        part.to_vdd.append((middle, top_y))
    else:
        # top end fed down to the channel beside the body
        feed = max(middle + PIN_PITCH, high[2] + 0.4)
        part.shapes.append((METAL[1], high[2] - 0.1, high[1], feed + 0.145, high[3]))
        part.pins.append((feed, top_y, top))
        part.right = feed + 0.15
    return part


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
def split_pair(kit, devices, first, second):
    """Common-centroid pair of two-finger devices, dummies at both ends."""
    parts = []
    model, nets, params = devices[first]
    w, l = microns(params["w"]), microns(params["l"])
    half = w / int(params.get("ng", 1))
    parts.append(mos_part(kit, half, l, 1, ["vss", "vss"], "vss", dummy=True))
    for path in (first, second, second, first):
        drain, gate, source, _ = devices[path][1]
        parts.append(mos_part(kit, half, l, 1, [source, drain], gate))
    parts.append(mos_part(kit, half, l, 1, ["vss", "vss"], "vss", dummy=True))
    return parts


def whole(kit, devices, path, gate_left=False):
    model, nets, params = devices[path]
    w, l = microns(params["w"]), microns(params["l"])
    if model == "rppd":
        return [res_part(kit, w, l, nets[1], nets[0])]
    drain, gate, source, _ = nets
    ng = int(params.get("ng", 1))
    strips = [source, drain, source] if ng == 2 else [source, drain]
    return [mos_part(kit, w, l, ng, strips, gate, gate_left=gate_left)]


def cell_parts(kit, devices, prefix):
    parts = []
    for path in devices:
        if path.startswith(prefix + "."):
            parts += whole(kit, devices, path)
    return parts


def latch_parts(kit, devices, prefix):
    parts = []
    for name in ("xrp", "xrn"):
        parts += whole(kit, devices, f"{prefix}.{name}")
    parts += split_pair(kit, devices, f"{prefix}.xms1", f"{prefix}.xms2")

    # hold pair drawn as mirror images, so that q and qn each have a hold
    # strip on one side only
    parts += whole(kit, devices, f"{prefix}.xmh1", gate_left=True)
    parts += whole(kit, devices, f"{prefix}.xmh2")
    parts += split_pair(kit, devices, f"{prefix}.xmc1", f"{prefix}.xmc2")
    parts += whole(kit, devices, f"{prefix}.xmt")
    return parts


def place(parts, start):
    """Left to right, each part clear of the last one and its pins."""
    placed = []
    x = start
    last_pins = []
    for part in parts:
        offset = x - part.left
        while any(abs(offset + pin[0] - other) < PIN_PITCH for pin in part.pins for other in last_pins):
            offset += GRID
        offset = snap(offset)
        placed.append((part, offset))
        last_pins = [offset + pin[0] for pin in part.pins]
        x = offset + part.right + PART_GAP
    return placed, x


# ----------------------------------------------------------------------
# Channel routing
# ----------------------------------------------------------------------
def swings_with_clock(net):
    return net in CLOCKS or net.endswith((".sense", ".hold", ".tail"))


def assign_tracks(spans, wishes, pairs, stack, count):
    """Each net, longest first, takes the free track nearest its wish.

    A wish is 0 for a net whose pins are all in the upper row and 1 for
    one whose pins are all in the lower row; the shared clock and data
    nets wish for the middle so that both flip-flops see equal drops.
    The nets of stack are laid first, one below the other from the top.
    Both halves of a differential pair get the span of the two together.
    """
    partner = {}
    for first, second in pairs:
        if first in spans and second in spans:
            low = min(spans[first][0], spans[second][0])
            high = max(spans[first][1], spans[second][1])
            spans[first] = spans[second] = (low, high)
            partner[first], partner[second] = second, first

    tracks = [[] for _ in range(count)]
    for index, net in enumerate(stack):
        tracks[index].append((net, *spans[net]))
    order = sorted((net for net in spans if net not in stack),
                   key=lambda net: spans[net][0] - spans[net][1])
    for net in order:
        low, high = spans[net]
        free = [index for index, track in enumerate(tracks)
                if all(high + 0.6 < other_low or other_high + 0.6 < low
                       for _, other_low, other_high in track)]
        if not free:
            tracks.append([])
            free = [len(tracks) - 1]
        target = wishes[net] * (len(tracks) - 1)

        def cost(index):
            # keep a net off the tracks beside its partner, whose
            # coupling counts twice when the two swing apart
            beside = [other for near in (index - 1, index + 1) if 0 <= near < len(tracks)
                      for other, other_low, other_high in tracks[near]
                      if other_low < high and low < other_high]
            # the nearest wire each way, which may lie past empty tracks
            facing = []
            for step in (-1, 1):
                for near in (index + step, index + 2 * step, index + 3 * step):
                    found = [other for other, other_low, other_high in
                             (tracks[near] if 0 <= near < len(tracks) else [])
                             if other_low < high and low < other_high]
                    if found:
                        facing += found
                        break
            kicked = (net in QUIET and any(map(swings_with_clock, facing))
                      or swings_with_clock(net) and QUIET & set(facing))
            penalty = (3 if partner.get(net) in beside else 0) + (10 if kicked else 0)
            return abs(index - target) + penalty

        best = min(free, key=cost)
        if cost(best) >= 10:
            # a new track on the side of the net's row rather than a clock
            # beside data
            if wishes[net] < 0.5:
                tracks.insert(0, [])
                best = 0
            else:
                tracks.append([])
                best = len(tracks) - 1
        tracks[best].append((net, low, high))

    # empty tracks inside the channel stay, as they part data from clocks
    used = [index for index, track in enumerate(tracks) if track]
    return tracks[used[0]:used[-1] + 1]


def build(out):
    kit = Kit()
    cells = read_subcircuits()
    devices = flatten(cells, "pd", "", {port: port for port in cells["pd"][0]}, {})
    pairs = list(differential_pairs(cells, "pd", "", {port: port for port in cells["pd"][0]}).values())

    # rows
    # The clock buffers lead the upper row and the replica latch the lower
    # one, so that each master sits beside its slave and the regenerating
    # nets m and mn stay short; the data buffer sits just ahead of the upper
    # master. Each slave faces the gates that its output drives: the
    # exclusive-or, up gate and up buffer above, the retimed data buffer,
    # replica exclusive-or, down gate and down buffer below, so that s1,
    # s2, x, clkg and the gate outputs stay short.
    data = cell_parts(kit, devices, "xbd")
    clock = []
    for prefix in sorted({path.split(".")[0] for path in devices if path.startswith("xbc")}):
        clock += cell_parts(kit, devices, prefix)
    clock += whole(kit, devices, "xrs")
    replica = cell_parts(kit, devices, "xrl") + cell_parts(kit, devices, "xrb")
    gates = {"upper": [], "lower": []}
    for prefix in ("xxor", "xup", "xbu"):
        gates["upper"] += cell_parts(kit, devices, prefix)
    for prefix in ("xbr", "xrx", "xdown", "xbdn"):
        gates["lower"] += cell_parts(kit, devices, prefix)
    master = {flop: latch_parts(kit, devices, f"{flop}.xmaster")[::-1] for flop in ("xff1", "xff2")}
    slave = {flop: latch_parts(kit, devices, f"{flop}.xslave")[::-1] for flop in ("xff1", "xff2")}

    middle, upper_end = place(clock, 0.0)
    head, upper_end = place(data, upper_end)
    lower_middle, lower_end = place(replica, 0.0)
    start = max(upper_end, lower_end)
    upper_master, upper_end = place(master["xff1"], start)
    lower_master, lower_end = place(master["xff2"], start)
    start = max(upper_end, lower_end)
    upper_slave, upper_end = place(slave["xff1"], start)
    lower_slave, lower_end = place(slave["xff2"], start)
    upper_tail, upper_end = place(gates["upper"], upper_end)
    lower_tail, lower_end = place(gates["lower"], lower_end)
    rows = {"upper": middle + head + upper_master + upper_slave + upper_tail,
            "lower": lower_middle + lower_master + lower_slave + lower_tail}

    top = gdstk.Cell("pd")
    heights = {name: max(part.top for part, _ in row) for name, row in rows.items()}
    left = -RAIL_GAP
    right = max(upper_end, lower_end) - PART_GAP + RAIL_GAP

    # pins in global coordinates
    pins = {"upper": [], "lower": []}
    for name, row in rows.items():
        for part, x in row:
            for pin in part.pins:
                pins[name].append((snap(x + pin[0]), pin[1], pin[2]))
    for name in pins:
        xs = sorted(pin[0] for pin in pins[name])
        assert all(b - a >= PIN_PITCH - 1e-6 for a, b in zip(xs, xs[1:])), name

    # net spans; supplies run on to the straps
    spans = {}
    for name in pins:
        for x, _, net in pins[name]:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
    # A supply in the stack shields the nets beside it, so its track runs at
    # least as far as theirs even where it has no pin of its own.
    shielded = max(spans[net][1] for net in STACK if net in spans and net not in ("vss", "vdd"))
    for net in ("vss", "vdd"):
        if net in spans or net in STACK:
            end = max(spans.get(net, (0.0, 0.0))[1], shielded if net in STACK else 0.0)
            spans[net] = (left - 2 * STRAP - 2 * RAIL_GAP, end)
    for net in spans:
        low, high = spans[net]
        if high - low < 0.8:
            spans[net] = (low - 0.4, high + 0.4)

    # tracks
    wishes = {}
    for net in spans:
        rows_of = [name for name in pins for _, _, other in pins[name] if other == net]
        wishes[net] = rows_of.count("lower") / max(len(rows_of), 1)
    for net in CENTRED:
        wishes[net] = 0.5
    edges = sorted([(low, 1) for low, _ in spans.values()] + [(high + 0.6, -1) for _, high in spans.values()])
    density = max(sum(step for _, step in edges[:index + 1]) for index in range(len(edges)))
    tracks = assign_tracks(spans, wishes, pairs, STACK, density + 3)
    channel = len(tracks) * TRACK + 2 * 1.1 - TRACK
    upper_y = snap(channel)
    lower_y = 0.0
    track_y = {}
    for index, track in enumerate(tracks):
        y = snap(upper_y - 1.1 - index * TRACK)
        for net, low, high in track:
            track_y[net] = y
            rect(top, METAL[3], low - 0.145, y - WIRE / 2, high + 0.145, y + WIRE / 2)

    # devices, rails and verticals
    partner = {}
    for first, second in pairs:
        if first in track_y and second in track_y:
            partner[first], partner[second] = second, first
    origin = {"upper": upper_y, "lower": lower_y}
    sign = {"upper": 1, "lower": -1}
    rails = {}
    for name, row in rows.items():
        y0, s = origin[name], sign[name]
        rail_low = heights[name] + RAIL_GAP
        rail_high = rail_low + RAIL

        def ry(local):
            return y0 + s * local

        for part, x in row:
            for cell in part.refs:
                top.add(gdstk.Reference(cell, (x, y0), x_reflection=(s < 0)))
            for layer, x0, y_a, x1, y_b in part.shapes:
                rect(top, layer, x + x0, ry(y_a), x + x1, ry(y_b))
            for sx, sy in part.to_vss:
                rect(top, METAL[1], x + sx - 0.08, ry(sy - 0.1), x + sx + 0.08, ry(rail_low + 0.1))
            for sx, sy in part.to_vdd:
                square(top, VIA[1], x + sx, ry(sy), VIA_SIZE)
                rect(top, METAL[2], x + sx - WIRE / 2, ry(sy - 0.145), x + sx + WIRE / 2, ry(rail_low + 0.1))

        # rails with substrate ties under the ground rail
        y_a, y_b = sorted((ry(rail_low), ry(rail_high)))
        rails[name] = (y_a, y_b)
        rect(top, METAL[1], left - 2 * STRAP - 2 * RAIL_GAP, y_a, right + 2 * STRAP + 2 * RAIL_GAP, y_b)
        rect(top, METAL[2], left - 2 * STRAP - 2 * RAIL_GAP, y_a, right + 2 * STRAP + 2 * RAIL_GAP, y_b)
        tap, _ = kit.device("ptap1", w="1u", l="1u")
        tap_y = (y_a + y_b) / 2 - 0.5
        count = int((right - left) // TAP_PITCH) + 1
        for index in range(count + 1):
            tap_x = snap(left + index * (right - left - 1.0) / count)
            top.add(gdstk.Reference(tap, (tap_x, snap(tap_y))))

        # verticals, one per pin, via only on its own track
        # A differential half runs on as far as its partner's track, so
        # that both halves carry the same vertical wire beside the same
        # neighbours.
        for x, y, net in pins[name]:
            py, ty = ry(y), track_y[net]
            end = ty
            if net in partner:
                end = (min if s > 0 else max)(ty, track_y[partner[net]])
            if s > 0:
                square(top, VIA[1], x, py, VIA_SIZE)
                rect(top, METAL[2], x - WIRE / 2, end - 0.145, x + WIRE / 2, py + 0.145)
                square(top, VIA[2], x, ty, VIA_SIZE)
            else:
                for level in (1, 2, 3):
                    square(top, VIA[level], x, py, VIA_SIZE)
                for level in (2, 3):
                    rect(top, METAL[level], x - WIRE / 2, py - 0.38, x + WIRE / 2, py + 0.38)
                rect(top, METAL[4], x - WIRE / 2, py - 0.145, x + WIRE / 2, end + 0.145)
                square(top, VIA[3], x, ty, VIA_SIZE)

    # side straps: ground on Metal1, supply on Metal2
    low_y, high_y = rails["lower"][0], rails["upper"][1]
    for outer in (left - 2 * STRAP - 2 * RAIL_GAP, right + STRAP + 2 * RAIL_GAP):
        rect(top, METAL[1], outer, low_y, outer + STRAP, high_y)
    for outer in (left - STRAP - RAIL_GAP, right + RAIL_GAP):
        rect(top, METAL[2], outer, low_y, outer + STRAP, high_y)

    # supply tracks end on the straps at the left
    if "vss" in track_y:
        x = left - 2 * STRAP - 2 * RAIL_GAP + STRAP / 2
        y = track_y["vss"]
        square(top, VIA[2], x, y, VIA_SIZE)
        square(top, VIA[1], x, y, VIA_SIZE)
        rect(top, METAL[2], x - 0.145, y - 0.3, x + 0.145, y + 0.3)
    if "vdd" in track_y:
        x = left - STRAP - RAIL_GAP + STRAP / 2
        square(top, VIA[2], x, track_y["vdd"], VIA_SIZE)

    # labels
    for net in PORTS + PROBED:
        if net in ("vdd", "vss"):
            layer = 2 if net == "vdd" else 1
            y = sum(rails["upper"]) / 2
            x = left - 2 * STRAP - 2 * RAIL_GAP + STRAP / 2
        else:
            layer = 3
            y = track_y[net]
            x = (spans[net][0] + spans[net][1]) / 2
        rect(top, PIN[layer], x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    library = gdstk.Library("pd", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    box = top.bounding_box()
    print(f"pd: {len(devices)} devices, {len(tracks)} tracks, "
          f"{box[1][0] - box[0][0]:.1f} x {box[1][1] - box[0][1]:.1f} um -> {out}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "pd.gds"))
    args = parser.parse_args()
    build(Path(args.out))


if __name__ == "__main__":
    main()
