import math
import os
import re
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "spice", "viora_duty.spice")
OUTPUT = os.environ.get("VIORA_DUTY_GDS", os.path.join(ROOT, "build", "gds", "viora_duty.gds"))

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
PIN_TEXT = (50, 25)
PIN_SHAPE = (50, 2)

# PITCHES
WIRE = 0.22          # Metal2 to Metal4 wires
TRACK = 0.48         # wire pitch in channels and spines
VIA_SIZE = 0.19
PAD = 0.31           # Metal1 landing of a Via1, 0.09 um2
LANDING = 0.29       # Metal2 to Metal5 landings
DEVICE_GAP = 0.4
GATE_PAD_Y = -0.40   # centre of the gate contact below every device


def fail(message):
    print(message, file=sys.stderr)
    sys.exit(1)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text)
    return round(float(match[1]) * scale.get(match[2], 1e6), 4)


# SCHEMATIC
def read_schematic(path):
    """{subckt: (ports, {device: (nets, model, params)})}"""
    circuits, current = {}, None
    for raw in open(path):
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            circuits[current] = (words[2:], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0].lower().startswith("x"):
            params = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            circuits[current][1][words[0]] = (nodes[:-1], nodes[-1], params)
    return circuits


circuits = read_schematic(SCHEMATIC)
DUTY_PORTS = circuits["viora_duty"][0]
INSTANCES = {}
for name, (nets, model, _) in circuits["viora_duty"][1].items():
    INSTANCES[name] = dict(zip(circuits[model][0], nets))


def top_net(instance, net):
    ports = INSTANCES[instance]
    return ports[net] if net in ports else f"{instance}_{net}"


def device(instance, name, segments=1, fingers=1, part=0):
    """One placed segment of a schematic MOS: dict for the row builder."""
    model_of = {"xpump1": "viora_pump", "xpump2": "viora_pump", "xcmp": "viora_cmp"}[instance]
    nets, model, params = circuits[model_of][1][name]
    if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
        fail(f"{name}: m and ng of the schematic are not drawn")
    drain, gate, source, _ = (top_net(instance, net) for net in nets)
    width = microns(params["w"]) / segments
    return {"kind": "pmos" if "pmos" in model else "nmos", "w": width, "l": microns(params["l"]), "ng": fingers,
            "d": drain, "g": gate, "s": source, "label": f"{instance}.{name}.{part}"}


def dummy(width, length):
    return {"kind": "nmos", "w": width, "l": length, "ng": 1, "d": "VSS", "g": "VSS", "s": "VSS", "label": "dummy"}


def tap(kind):
    return {"kind": kind, "net": "VDD" if kind == "ntap" else "VSS"}


def mirrored(item):
    """The same device drawn as its mirror image: source and drain change sides on a single finger."""
    image = dict(item)
    if item.get("ng", 2) % 2:
        image["d"], image["s"] = item["s"], item["d"]
    return image


# ROWS
# Every row is mirror-symmetric about one axis, with the pump 1 and INP sides on the left.
def interleaved(name, fingers=1):
    """A B B A of the two pumps' halves, for a common centroid."""
    first = [device("xpump1", name, 2, fingers, part) for part in (0, 1)]
    second = [device("xpump2", name, 2, fingers, part) for part in (0, 1)]
    return [first[0], second[0]], [mirrored(second[1]), mirrored(first[1])]


def symmetric(kind, left, right, middle=()):
    """Taps at both ends, and one on the axis of a long row that has no device there."""
    centre = list(middle) or ([tap(kind)] if len(left) + len(right) > 12 else [])
    return [tap(kind)] + left + centre + right + [tap(kind)]


PUMP_NMOS = ["xmn_upa", "xmn_upb", "xmn_up", "xmn_enn", "xmn_dna", "xmn_dnb", "xmn_dnn", "xmn_rstn", "xmn_snkon",
             ("xmn_snkc", 2), "xmn_snkoff", ("xmn_rst", 4)]
PUMP_PMOS = ["xmp_upa", "xmp_upb", "xmp_up", "xmp_enn", "xmp_dna", "xmp_dnb", "xmp_dnn", "xmp_rstn", "xmp_srcon",
             ("xmp_srcc", 4), "xmp_srcoff", ("xmp_rst", 4)]


def pump_row(kind, names):
    """The switches of each pump beside its cascode, whose drain is shared with the plate at every edge and is kept short."""
    def one(pump):
        return [device(pump, name[0], 1, name[1]) if isinstance(name, tuple) else device(pump, name) for name in names]
    return symmetric(kind, one("xpump1"), [mirrored(item) for item in reversed(one("xpump2"))])


def mirror_row(kind, name):
    left, right = interleaved(name)
    return symmetric(kind, left, right, [tap(kind)])


def cmp_pair(left_name, right_name):
    return device("xcmp", left_name), mirrored(device("xcmp", right_name))


def cmp_core(kind, pairs, middle=()):
    left, right = [], []
    for left_name, right_name in pairs:
        first, second = cmp_pair(left_name, right_name)
        left.append(first)
        right.insert(0, second)
    return symmetric(kind, left, right, [device("xcmp", name) for name in middle])


# TRIM ARRAY
def trim_units():
    """{(bit, side): [unit]} from the xmc_ lines of the comparator, and the unit size"""
    units, size = {}, None
    for name, (nets, model, params) in circuits["viora_cmp"][1].items():
        match = re.fullmatch(r"xmc_(\d+)([pn])\d+", name)
        if not match:
            continue
        drain, gate, source, _ = (top_net("xcmp", net) for net in nets)
        if "nmos" not in model or params.get("m", "1") != "1":
            fail(f"{name}: the array draws single NMOS units")
        if drain != source:
            fail(f"{name}: a trim unit needs its drain and source on one net")
        this = (microns(params["w"]), microns(params["l"]), int(params.get("ng", 1)), model)
        if size not in (None, this):
            fail(f"{name}: the trim units differ in size or model")
        size = this
        units.setdefault((int(match[1]), match[2]), []).append({"kind": "nmos", "w": this[0], "l": this[1], "ng": this[2],
                                                              "d": drain, "g": gate, "s": source, "label": name})
    return units, size


def trim_array():
    """Rows of the trim array: a square core with a ring of dummies.

    One quadrant is filled from the centre outwards in ruler order (4 3 4 2 4 3 4 1 for five bits),
    alternating the sides within each bit. The core is that quadrant turned a half turn about the
    centre, and mirrored about the axis with the sides exchanged, so every bit above 0 has its
    centroid at the centre on both sides, and the INP and INN wiring is a mirror image. Bit 0 takes
    the cell beside the centre, with its mirror image, and dummies fill their half-turn images.
    """
    units, (width, length, fingers, _) = trim_units()
    bits = max(bit for bit, _ in units) + 1
    for (bit, side), group in units.items():
        if len(group) != 2 ** bit:
            fail(f"trim array: bit {bit} has {len(group)} units on side {side}, not {2 ** bit}")
    side = 2
    while side * side < 2 ** (bits + 1):
        side *= 2
    half = side // 2
    if half * half != 2 ** (bits - 1):
        fail("trim array: the bits fill no square")
    centre = (side - 1) / 2
    quadrant = sorted(((row, column) for row in range(half) for column in range(half)),
                      key=lambda cell: ((cell[0] - centre) ** 2 + (cell[1] - centre) ** 2, cell))
    order = [bits - 1 - ((step & -step).bit_length() - 1) for step in range(1, half * half)]
    pool = {key: list(group) for key, group in units.items()}
    other = {"p": "n", "n": "p"}
    grid = {}
    first = quadrant.pop(0)
    grid[first] = pool[0, "p"].pop()
    grid[first[0], side - 1 - first[1]] = pool[0, "n"].pop()
    seen = {}
    for (row, column), bit in zip(quadrant, order):
        kind = "p" if seen.get(bit, 0) % 2 == 0 else "n"
        seen[bit] = seen.get(bit, 0) + 1
        images = [((row, column), kind), ((side - 1 - row, side - 1 - column), kind),
                  ((row, side - 1 - column), other[kind]), ((side - 1 - row, column), other[kind])]
        for cell, which in images:
            grid[cell] = pool[bit, which].pop()
    if any(pool.values()):
        fail("trim array: units left over")
    rows = []
    for row in range(-1, side + 1):
        items = [grid.get((row, column)) or dummy(width, length) for column in range(-1, side + 1)]
        rows.append([tap("ptap")] + items + [tap("ptap")])
    return rows


def build_rows():
    pumps = [("nmos", pump_row("ptap", PUMP_NMOS)),
             ("nmos", mirror_row("ptap", "xmn_snk")),
             ("pmos", mirror_row("ntap", "xmp_src")),
             ("pmos", pump_row("ntap", PUMP_PMOS))]
    array = [("nmos", items) for items in trim_array()]
    half = microns(circuits["viora_cmp"][1]["xmn_inp"][2]["w"]) / 2
    fingers = max(2, 2 * round(half / 12))
    inp = [device("xcmp", "xmn_inp", 2, fingers, part) for part in (0, 1)]
    inn = [device("xcmp", "xmn_inn", 2, fingers, part) for part in (0, 1)]
    core = [("nmos", cmp_core("ptap", [("xmn_qc", "xmn_qbc"), ("xmn_qb", "xmn_qbb"), ("xmn_qa", "xmn_qba"),
                                       ("xmn_latp", "xmn_latn")], ["xmn_tail"])),
            ("nmos", [tap("ptap"), inp[0], inn[0], tap("ptap")]),
            ("nmos", [tap("ptap"), inn[1], inp[1], tap("ptap")]),
            ("pmos", cmp_core("ntap", [("xmp_qb", "xmp_qbb"), ("xmp_qa", "xmp_qba"), ("xmp_preip", "xmp_prein"),
                                       ("xmp_prep", "xmp_pren"), ("xmp_latp", "xmp_latn")]))]
    placed = {item["label"].split(".")[1] for _, items in pumps + array + core for item in items if item.get("label", "").count(".") == 2}
    drivers = {kind: [tap(tie)] + leftover(kind, placed) + [tap(tie)] for kind, tie in (("nmos", "ptap"), ("pmos", "ntap"))}
    return pumps + [("nmos", drivers["nmos"])] + array + core + [("pmos", drivers["pmos"])]


def leftover(kind, placed):
    """The comparator's drivers and the rest of the latch, in the schematic's order, as fingers of 2 um at most."""
    found = []
    for name, (nets, model, params) in circuits["viora_cmp"][1].items():
        if name in placed or name.startswith("xmc_") or "mos" not in model or kind not in model:
            continue
        width = microns(params["w"])
        fingers = max(1, math.ceil(width / 2.0 - 1e-9))
        found.append(device("xcmp", name, 1, fingers))
    return found


# Nets that the axis exchanges, left side first where the pins say so
def mirror_pairs():
    pairs = [("v1", "v2"), ("IN1", "IN2"), ("EN1", "EN2")]
    for net in circuits["viora_pump"][0] + [net for _, (nets, _, _) in circuits["viora_pump"][1].items() for net in nets]:
        left, right = top_net("xpump1", net), top_net("xpump2", net)
        if left != right and (left, right) not in pairs:
            pairs.append((left, right))
    for left, right in [("intp", "intn"), ("outn", "outp"), ("q", "qb"), ("q_s1", "qb_s1"), ("q_s2", "qb_s2")]:
        pairs.append((top_net("xcmp", left), top_net("xcmp", right)))
    units = trim_units()[0]
    for bit in sorted({bit for bit, _ in units}):
        pairs.append((units[bit, "p"][0]["d"], units[bit, "n"][0]["d"]))
    return pairs


# DRAWING HELPERS
layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("viora_duty")


def box(cell, layer, left, bottom, right, top_edge):
    left, bottom, right, top_edge = (round(value / 0.005) * 0.005 for value in (left, bottom, right, top_edge))
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, level, x, y, size=0.0):
    """A Via between Metal level and level + 1, with square landings on both. Where two wires cross,
    the wires themselves enclose the via and it is drawn alone."""
    square(cell, VIA[level], x, y, VIA_SIZE)
    for metal in (level, level + 1):
        square(cell, METAL[metal], x, y, PAD if metal == 1 else max(LANDING, size))


def vertical(metal, x, y0, y1, width=WIRE):
    box(top, METAL[metal], x - width / 2, min(y0, y1) - 0.145, x + width / 2, max(y0, y1) + 0.145)


def horizontal(metal, y, x0, x1, width=WIRE):
    if abs(x1 - x0) < 0.4:
        x0, x1 = (x0 + x1) / 2 - 0.2, (x0 + x1) / 2 + 0.2
    box(top, METAL[metal], min(x0, x1) - 0.145, y - width / 2, max(x0, x1) + 0.145, y + width / 2)


def snap(value):
    return round(value / 0.01) * 0.01


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def pcell(cell, name, params, x, y):
    variant = layout.create_cell(name, "SG13_dev", params)
    if variant is None:
        fail(f"no PCell {name} in SG13_dev")
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))
    return variant


def shapes_of(variant, layer):
    dbu = layout.dbu
    found = db.Region(variant.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.bbox().to_dtype(dbu) for polygon in found.each()), key=lambda found_box: found_box.left)


# DEVICES
def place_mos(cell, item, x):
    """One MOS with its gate contact below it: (width, height, pins as (net, x, y, way))."""
    finger = item["w"] / item["ng"]
    variant = pcell(cell, item["kind"], {"w": um(item["w"]), "l": um(item["l"]), "ng": str(item["ng"])}, x, 0)
    strips = shapes_of(variant, METAL[1])
    polys = shapes_of(variant, GATPOLY)
    if len(strips) != item["ng"] + 1 or len(shapes_of(variant, CONT)) < item["ng"] + 1:
        fail(f"{item['label']}: the PCell drew no contacts for w={item['w']} ng={item['ng']}")
    pins = []
    for at, strip in enumerate(strips):
        centre = x + strip.center().x
        y = strip.top - PAD / 2 if strip.height() >= PAD else strip.center().y
        via(cell, 1, centre, y)
        pins.append((item["s"] if at % 2 == 0 else item["d"], centre, y, "up"))

    # gate bar and contact
    for poly in polys:
        box(cell, GATPOLY, x + poly.left, GATE_PAD_Y - 0.15, x + poly.right, 0.0)
    centre = x + (polys[0].left + polys[-1].right) / 2
    left, right = min(x + polys[0].left, centre - 0.15), max(x + polys[-1].right, centre + 0.15)
    box(cell, GATPOLY, left, GATE_PAD_Y - 0.15, right, GATE_PAD_Y + 0.15)
    square(cell, CONT, centre, GATE_PAD_Y, 0.16)
    via(cell, 1, centre, GATE_PAD_Y)
    pins.append((item["g"], centre, GATE_PAD_Y, "down"))
    return shapes_of(variant, ACTIV)[-1].right, finger, pins


def place_tap(cell, item, x, height):
    """A tap as tall as the row, so that the buried layer of an ntap1 merges with the one that the well generates."""
    size = 1.0
    height = max(size, height)
    pcell(cell, item["kind"] + "1", {"w": um(size), "l": um(height)}, x, 0)
    via(cell, 1, x + size / 2, height / 2)
    return size, height, [(item["net"], x + size / 2, height / 2, "up")]


# ROW CELLS
rows = build_rows()
built = []
for index, (kind, items) in enumerate(rows):
    cell = layout.create_cell(f"row{index}")
    pins, height, x = [], 0.0, 0.0
    tallest = max(item["w"] / item["ng"] for item in items if "net" not in item)
    spans = []
    for item in items:
        if "net" in item:
            width, tall, found = place_tap(cell, item, x, tallest)
        else:
            width, tall, found = place_mos(cell, item, x)
        spans.append((item, x, x + width, tall))
        pins += found
        height = max(height, tall)
        x += width + DEVICE_GAP
    width = x - DEVICE_GAP
    if kind == "pmos":
        box(cell, NWELL, -0.31, -0.31, width + 0.31, height + 0.31)
        # pSD across the gaps between neighbouring PMOS, which are narrower than its spacing rule
        for (first, _, end, tall), (second, start, _, other) in zip(spans, spans[1:]):
            if first["kind"] == second["kind"] == "pmos":
                box(cell, PSD, end, -0.3, start, min(tall, other) + 0.3)
    built.append((cell, width, height, pins))
AXIS = snap(max(width for _, width, _, _ in built) / 2)
INTEGRATING = [top_net("xcmp", "intp"), top_net("xcmp", "intn")]

# CHANNELS
# Every row has a channel of gate tracks below it and one of source/drain tracks above it. Metal2
# stubs drop from the pins onto Metal3 tracks, and a net that reaches more than one channel, or is a
# port, runs on Metal4 spines. Each channel is a mirror image of itself: a mirror pair of nets whose
# pins lie on both sides of the axis is cut there, each half runs to a spine on its own side, and
# the left half of one net shares its track with the right half of the other.
PARTNER = {}
for left_net, right_net in mirror_pairs():
    PARTNER[left_net], PARTNER[right_net] = (left_net, right_net), (left_net, right_net)
channel_nets = {}
for index, (_, width, _, pins) in enumerate(built):
    shift = snap(AXIS - width / 2)
    for net, px, _, way in pins:
        channel_nets.setdefault(net, []).append(((index, way), "left" if shift + px < AXIS else "right"))
spined = {net for net, found in channel_nets.items() if len({channel for channel, _ in found}) > 1}
spined |= set(DUTY_PORTS) | {"v1", "v2"}
for net in list(spined):
    spined |= set(PARTNER.get(net, ()))
one_sided = {net for net in PARTNER if len({side for _, side in channel_nets.get(net, [])}) == 1}


def image(net):
    left_net, right_net = PARTNER.get(net, (net, net))
    return right_net if net == left_net else left_net


def mirrored_pairs(width, pins):
    """The pair nets whose pins in this row are exact mirror images of their partners' pins."""
    shift = snap(AXIS - width / 2)
    drawn = {(net, round(shift + px, 3), round(py, 3), way) for net, px, py, way in pins}
    broken = {net for net, x, y, way in drawn if (image(net), round(2 * AXIS - x, 3), y, way) not in drawn}
    return {net for net, _, _, _ in drawn if net in PARTNER and not broken & set(PARTNER[net])}


def place_of(net, x, mirrored_here):
    """Which spine a pin's track runs to, and where the pins mirror their partner's, which side of the axis it lies on."""
    if net not in PARTNER or net not in spined and net not in one_sided:
        return "all", (net, "all")
    left_net, right_net = PARTNER[net]
    if net not in mirrored_here:
        if net not in spined:
            return "all", (net, "all")
        return ("left" if net == left_net else "right"), (net, "own")
    place = "left" if x < AXIS else "right"
    return place, (left_net, "A" if (net == left_net) == (place == "left") else "B")


# A pair net with halves on both sides gets a strap between its two spines, in the quietest channel that it uses.
places, crowd = {}, {}
for index, (_, width, _, pins) in enumerate(built):
    shift = snap(AXIS - width / 2)
    mirrored_here = mirrored_pairs(width, pins)
    for net, px, _, way in pins:
        place, slot = place_of(net, shift + px, mirrored_here)
        places.setdefault(net, set()).add(place)
        crowd.setdefault((index, way), set()).add(slot)
split = {net for net in spined if net in PARTNER and {"left", "right"} <= set().union(*(places.get(other, set()) for other in PARTNER[net]))}
straps = {}
for left_net, right_net in sorted({PARTNER[net] for net in split}):
    used = [channel for net in (left_net, right_net) for channel, _ in channel_nets.get(net, [])]
    quiet = min(used, key=lambda channel: (len(crowd[channel]), channel))
    straps.setdefault(quiet, []).extend([left_net, right_net])

segments = {}        # (net, place, track y): [x]
shared = {}
strap_y = {}
y_cursor = 0.0
row_left = []
for index, (cell, width, height, pins) in enumerate(built):
    shift = snap(AXIS - width / 2)
    row_left.append(shift)
    slots = {"down": [], "up": []}
    mirrored_here = mirrored_pairs(width, pins)
    for net, px, _, way in pins:
        slot = place_of(net, shift + px, mirrored_here)[1]
        if slot not in slots[way]:
            slots[way].append(slot)
    for way in ("down", "up"):
        slots[way] += [(net, "strap") for net in straps.get((index, way), [])]
    origin = snap(y_cursor + TRACK * len(slots["down"]) + 1.0)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift, origin)))
    level = {}
    for at, slot in enumerate(slots["down"]):
        level[slot, "down"] = origin + GATE_PAD_Y - 0.7 - TRACK * at
    for at, slot in enumerate(slots["up"]):
        level[slot, "up"] = origin + height + 0.6 + TRACK * at
    for way in ("down", "up"):
        for net, kind in slots[way]:
            if kind == "strap":
                strap_y[net] = level[(net, kind), way]
    for net, px, py, way in pins:
        place, slot = place_of(net, shift + px, mirrored_here)
        track = level[slot, way]
        vertical(2, shift + px, origin + py, track)
        square(top, VIA[2], shift + px, track, VIA_SIZE)
        segments.setdefault((net, place, track), []).append(shift + px)
        shared[net, place, track] = slot[1] in "AB"
    y_cursor = origin + height + 0.6 + TRACK * len(slots["up"]) + 0.4
rows_top = y_cursor
rows_left = min(row_left)
rows_right = max(left + width for left, (_, width, _, _) in zip(row_left, built))

# SPINES
# Spines keep two track pitches apart, and four beside the integrating nodes and the pump outputs.
# Mirror pairs take places mirrored about the axis, as near to it as the pins allow, and so does each
# other net that runs beside the integrating nodes, with a spine on either side.
reach, spine_span = {}, {}
for (net, place, track), xs in segments.items():
    if net in spined:
        key = (net, place)
        low, high = spine_span.get(key, (track, track))
        spine_span[key] = (min(low, track), max(high, track))
        first, last = reach.get(key, (min(xs), max(xs)))
        reach[key] = (min(first, min(xs)), max(last, max(xs)))
for net, y in strap_y.items():
    for place in ("left", "right"):
        low, high = spine_span.get((net, place), (y, y))
        spine_span[net, place] = (min(low, y), max(high, y))
        reach.setdefault((net, place), (AXIS, AXIS))
# The comparator's own plates on its integrating nodes sit below the pump plates.
node_caps = sorted((top_net("xcmp", nets[0]), microns(params["w"]), microns(params["l"]))
                   for name, (nets, model, params) in circuits["viora_cmp"][1].items() if model == "cap_cmim")
if [net for net, _, _ in node_caps] not in ([], sorted(INTEGRATING)):
    fail("the layout draws comparator plates on the integrating nodes only")
strip_y = rows_top + 2.5
node_y = rows_top + 4.0
node_cap_y = rows_top + 6.0
cap_y = node_cap_y + (max(length for _, _, length in node_caps) + 3.0 if node_caps else 0.0)
ring_y = -0.95
LEAD = {"v1": ("v1", "left"), "v2": ("v2", "right")}
for key in LEAD.values():
    spine_span[key] = (spine_span[key][0], strip_y)
NODE_LEAD = {}
for net, side in zip(INTEGRATING, ("left", "right")):
    key = (net, side) if (net, side) in spine_span else next(key for key in spine_span if key[0] == net)
    NODE_LEAD[net] = key
    if node_caps:
        spine_span[key] = (spine_span[key][0], node_y)
spine_span["VSS", "all"] = (ring_y, cap_y + 12.0)
WIDE = set(INTEGRATING + ["v1", "v2"])
integrating_span = (min(spine_span[net, place][0] for net in INTEGRATING for place in ("left", "right") if (net, place) in spine_span),
                    max(spine_span[net, place][1] for net in INTEGRATING for place in ("left", "right") if (net, place) in spine_span))
spine_x = {}         # (net, place): [x]


def clear(key, x):
    low, high = spine_span[key]
    for other, places in spine_x.items():
        other_low, other_high = spine_span[other]
        clearance = TRACK * (4 if {key[0], other[0]} & WIDE else 2)
        if other_low < high + 1.0 and low < other_high + 1.0 and any(abs(place - x) < clearance - 0.001 for place in places):
            return False
    return True


def nearest_axis(key):
    first, last = reach[key]
    return min(max(AXIS, first), last)


spine_x["VSS", "all"] = [AXIS]
mirrored_keys = []
for left_net, right_net in dict.fromkeys(PARTNER[net] for net in sorted(spined) if net in PARTNER):
    for left_key, right_key in (((left_net, "left"), (right_net, "right")), ((right_net, "left"), (left_net, "right"))):
        if left_key in spine_span or right_key in spine_span:
            mirrored_keys.append((left_key, right_key))
for key in spine_span:
    if key[1] == "all" and key not in spine_x and spine_span[key][0] < integrating_span[1] and integrating_span[0] < spine_span[key][1]:
        mirrored_keys.append((key, key))
for left_key, right_key in mirrored_keys:
    for key, image in ((left_key, right_key), (right_key, left_key)):
        if key not in spine_span:
            spine_span[key] = spine_span[image]
            reach[key] = (2 * AXIS - reach[image][1], 2 * AXIS - reach[image][0])
priority = {net: 0 for net in INTEGRATING} | {"v1": 1, "v2": 1}
for left_key, right_key in sorted(mirrored_keys, key=lambda pair: priority.get(pair[0][0], 2)):
    offset = max(AXIS - nearest_axis(left_key), nearest_axis(right_key) - AXIS, TRACK * (2 if {left_key[0], right_key[0]} & WIDE else 1))
    offset = snap(offset)
    while not (clear(left_key, AXIS - offset) and clear(right_key, AXIS + offset)):
        offset = snap(offset + 0.24)
    if left_key == right_key:
        spine_x[left_key] = [AXIS - offset, AXIS + offset]
    else:
        spine_x[left_key], spine_x[right_key] = [AXIS - offset], [AXIS + offset]
for key in spine_span:
    if key in spine_x:
        continue
    wanted, step = snap(nearest_axis(key)), 0
    while not clear(key, wanted + 0.24 * ((step + 1) // 2) * (-1) ** step):
        step += 1
    spine_x[key] = [snap(wanted + 0.24 * ((step + 1) // 2) * (-1) ** step)]

# tracks, straps and their vias
for (net, place, track), xs in segments.items():
    x0, x1 = min(xs), max(xs)
    for spine_place in spine_x.get((net, place), []):
        x0, x1 = min(x0, spine_place), max(x1, spine_place)
        square(top, VIA[3], spine_place, track, VIA_SIZE)
    if shared[net, place, track] and (place == "left" and x1 > AXIS - 0.2 or place == "right" and x0 < AXIS + 0.2):
        fail(f"the left and right halves of {net} meet at the axis")
    horizontal(3, track, x0, x1)
for net, y in strap_y.items():
    ends = [spine_x[net, place][0] for place in ("left", "right")]
    for end in ends:
        square(top, VIA[3], end, y, VIA_SIZE)
    horizontal(3, y, *ends)

# CAPACITORS
# The plates sit side by side above the rows, mirrored about the axis. Each top plate leaves through
# a TopMetal1 tab down to a Metal5 strip below the plates, which runs to its spine. The bottom
# plates are bridged over the axis and land on the VSS spine there.
spine = {net: spine_x[key][0] for net, key in (LEAD | NODE_LEAD).items()}
spine["VSS"] = AXIS
for (net, place), places in spine_x.items():
    spine.setdefault(net, places[0])
if spine["v1"] > spine["v2"] or spine[INTEGRATING[0]] > spine[INTEGRATING[1]]:
    fail("a left-hand lead spine is right of the axis")


def plate_pair(nets, width, length, bottom, lead_y):
    """Two plates mirrored about the axis, each led down to a Metal5 strip and its spine, the bottom plates bridged to VSS."""
    for side, net in zip((-1, 1), nets):
        x = snap(AXIS - 0.75 - 0.6 - width) if side < 0 else snap(AXIS + 0.75 + 0.6)
        pcell(top, "cmim", {"w": um(width), "l": um(length)}, x, bottom)
        tab = snap(x + width / 2)
        box(top, TOPMETAL1, tab - 1.0, lead_y - 0.8, tab + 1.0, bottom + 0.56 + 1.0)
        square(top, TOPVIA1, tab, lead_y, 0.42)
        box(top, METAL[5], min(tab, spine[net]) - 0.5, lead_y - 0.5, max(tab, spine[net]) + 0.5, lead_y + 0.5)
        via(top, 4, spine[net], lead_y)
    middle = bottom + length / 2
    box(top, METAL[5], AXIS - 2.0, middle - 1.5, AXIS + 2.0, middle + 1.5)
    for step in range(4):
        via(top, 4, AXIS, middle - 0.9 + step * 0.6)


plate = 49.0
plate_pair(["v1", "v2"], plate, plate, cap_y, strip_y)
if node_caps:
    plate_pair(INTEGRATING, node_caps[0][1], node_caps[0][2], node_cap_y, node_y)
spine_span["VSS", "all"] = (ring_y, cap_y + plate / 2 + 1.0)
vss_x = spine["VSS"]

# SHIELDS
# The trim code changes while the pumps hold their levels, so each long pump-output spine runs
# between two VSS lines that take the sidewall coupling of the trim spines beside it. A Metal5
# strap below the spines ties the four lines to the VSS spine. The lines stand three pitches off
# the spine, not two, which halves the load that they add to the plates.
shield_low = snap(min(spine_span[LEAD[net]][0] for net in ("v1", "v2")) - 2 * TRACK)
shield_high = max(spine_span[LEAD[net]][1] for net in ("v1", "v2"))
shield_x = []
for net in ("v1", "v2"):
    for side in (-1, 1):
        x = snap(spine_x[LEAD[net]][0] + side * 3 * TRACK)
        for other, places in spine_x.items():
            low, high = spine_span[other]
            if low < shield_high + 1.0 and shield_low < high + 1.0 and any(abs(place - x) < TRACK - 0.001 for place in places):
                fail(f"the shield beside {net} meets the spine of {other[0]}")
        shield_x.append(x)
for x in shield_x:
    vertical(4, x, shield_low, shield_high)
    via(top, 4, x, shield_low)
via(top, 4, vss_x, shield_low)
horizontal(5, shield_low, min(shield_x), max(shield_x))
spines_left = min(min(sum(spine_x.values(), [])), rows_left) - 1.0
spines_right = max(max(sum(spine_x.values(), [])), rows_right) + 1.0

# GUARD RING
# A substrate ring round the rows and spines, tied to the VSS spine at its lower side.
ring = (snap(spines_left - 0.8), ring_y - 0.25, snap(spines_right + 0.8), snap(rows_top + 0.6))
outline = db.DBox(*ring)
hole = db.DBox(ring[0] + 0.5, ring[1] + 0.5, ring[2] - 0.5, ring[3] - 0.5)
for layer, grow in ((ACTIV, 0.0), (PSD, 0.1), (METAL[1], 0.0)):
    shape = db.Region(outline.enlarged(grow, grow).to_itype(layout.dbu)) - db.Region(hole.enlarged(-grow, -grow).to_itype(layout.dbu))
    top.shapes(layout.layer(*layer)).insert(shape)
edge = 0.25
for x0, x1, y in ((ring[0] + edge, ring[2] - edge, ring[1] + edge), (ring[0] + edge, ring[2] - edge, ring[3] - edge)):
    count = int((x1 - x0) / 0.5)
    for step in range(count + 1):
        square(top, CONT, snap(x0 + step * (x1 - x0) / count), y, 0.16)
for y0, y1, x in ((ring[1] + edge + 0.5, ring[3] - edge - 0.5, ring[0] + edge), (ring[1] + edge + 0.5, ring[3] - edge - 0.5, ring[2] - edge)):
    count = int((y1 - y0) / 0.5)
    for step in range(count + 1):
        square(top, CONT, x, snap(y0 + step * (y1 - y0) / count), 0.16)
for level in (1, 2, 3):
    via(top, level, vss_x, ring_y, 0.4)

# SPINES AND PORT LABELS
for key, (low, high) in spine_span.items():
    for place in spine_x[key]:
        vertical(4, place, low, max(high, low + 0.5))
for net in DUTY_PORTS + ["v1", "v2"]:
    key = LEAD.get(net) or next((key for key in spine_x if key[0] == net and spine_x[key][0] == spine.get(net)), None)
    if key is None:
        fail(f"port {net} reaches no device")
    x, low = spine[net], spine_span[key][0]
    if net == "VSS":
        low = spine_span[key][1]
    square(top, PIN_SHAPE, x, low, WIRE)
    top.shapes(layout.layer(*PIN_TEXT)).insert(db.DText(net, db.DTrans(x, low)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"{OUTPUT}: {len(rows)} rows, {sum(len(places) for places in spine_x.values())} spines, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
