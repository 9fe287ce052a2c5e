# Precursor and postcursor unit arrays
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

from composition import Stage, blocks, number  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "NWell": (31, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0)}
LABELS = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

# Tile pitch, track pitches and columns, in um from each device's origin
PITCH, TRACK, SIGNAL, SPINE, ROW_GAP = 1.9, 0.42, 0.7, 1.4, 0.7
LEFT, CENTRE, RIGHT, GATE = (0.045, 0.255), (0.555, 0.765), (1.065, 1.275), (1.455, 1.665)
POLY, SECOND_POLY, PAD = (0.34, 0.47), (0.85, 0.98), (1.41, 1.71)


def centroid_places(groups, rows):
    """Grid places (row, column) about the centre for every unit, common centroid within each group."""
    odd = sorted((group for group in groups if group["count"] % 2), key=lambda group: group["count"])
    columns = 1
    while True:
        columns += 2
        half_rows, half_columns = rows // 2, columns // 2
        free = {(r, c) for r in range(-half_rows, half_rows + 1) for c in range(-half_columns, half_columns + 1)}
        places = {group["name"]: [] for group in groups}
        order = sorted(free, key=lambda p: (p[0] ** 2 + p[1] ** 2, p))
        if odd:
            places[odd[0]["name"]].append((0, 0))
            free.discard((0, 0))
        for group in odd[1:]:
            # give every other odd group three places whose vectors sum to zero
            assert group["count"] >= 3, group["name"] + ": only one single unit can take the centre"
            triple = next(((p, q, (-p[0] - q[0], -p[1] - q[1])) for p in order for q in order
                           if p != q and p in free and q in free and (-p[0] - q[0], -p[1] - q[1]) in free - {p, q}), None)
            if triple is None:
                break
            places[group["name"]] += triple
            free -= set(triple)
        pairs = [p for p in order if p in free and (-p[0], -p[1]) in free and p > (-p[0], -p[1])]
        need = {group["name"]: (group["count"] - len(places[group["name"]])) // 2 for group in groups}
        if sum(need.values()) > len(pairs) or any(len(places[g["name"]]) % 2 != g["count"] % 2 for g in groups):
            continue
        # deal the pairs so that every group spreads from the centre outwards
        total = dict(need)
        for pair in pairs:
            name = max((n for n in need if need[n]), key=lambda n: (need[n] / max(total[n], 1), total[n]), default=None)
            if name is None:
                break
            places[name] += [pair, (-pair[0], -pair[1])]
            need[name] -= 1
        return places, rows, columns


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.mirror, self.axis = False, 0.0
        self.variants = {}

    def x(self, x):
        return self.axis - x if self.mirror else x

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((self.x(x1), self.x(x2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, min(y1, y2), x2, max(y1, y2)))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(text, self.x(x), y))

    def variant(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def pcell(self, name, x, y, **params):
        turn = db.DTrans(db.DTrans.M90, db.DVector(self.x(x), y)) if self.mirror else db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(self.variant(name, **params).cell_index(), turn))

    def via1(self, x, y):
        self.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via3(self, x, y):
        self.box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Row:
    """Heights in a tile row: rails, four device slots and three bands of tracks.

    The signal band runs over the inverter pair, in Metal3 and Metal4 for the units, so that the gate and drain
    links stay short and the signal tracks stay clear of the other columns."""

    def __init__(self, widths, tracks, metal="Metal3"):
        self.widths, self.tracks, self.metal = widths, tracks, metal
        self.lower = set()
        self.spacing = {"sp": TRACK, "m": SIGNAL if metal == "Metal3" else TRACK, "sn": TRACK}
        w = {slot: widths.get(slot, 0.0) for slot in ("top", "upper", "lower", "bottom")}
        self.base = {"bottom": 1.0}
        self.gate = {"bottom": 1.0 + w["bottom"] + 0.135}
        self.band = {"sn": self.gate["bottom"] + 0.4}
        self.base["lower"] = self.band["sn"] + max(len(tracks["sn"]), 1) * TRACK + 0.15
        self.gate["lower"] = self.base["lower"] + w["lower"] + 0.135
        self.band["m"] = self.base["lower"]
        self.base["upper"] = max(self.base["lower"] + w["lower"] + 0.7,
                                 self.band["m"] + (len(tracks["m"]) - 1) * self.spacing["m"] + 0.2 - w["upper"])
        self.band["sp"] = self.base["upper"] + w["upper"] + 0.45
        self.base["top"] = self.band["sp"] + max(len(tracks["sp"]), 1) * TRACK + 0.35
        self.gate["top"] = self.base["top"] - 0.135
        self.height = self.base["top"] + w["top"] + 0.9
        self.pitch = self.height + ROW_GAP

    def track(self, band, net):
        return self.band[band] + 0.1 + self.tracks[band].index(net) * self.spacing[band]


def draw_tile(drawing, row, x, y, devices, nets, fingers=2):
    """One unit (two fingers sharing the output diffusion) or one half unit.

    nets is None for a dummy, whose every terminal goes to its own rail. The sources sit in the outer columns
    and the output, or the rail of a switch, in the centre column."""
    w = {slot: float(number(device["w"]) * 1e6) for slot, device in devices.items()}
    base = {slot: y + row.base[slot] for slot in devices}
    outer, strips = (LEFT, RIGHT)[:fingers], (POLY, SECOND_POLY)[:fingers]
    for slot, device in devices.items():
        kind = "pmos" if "pmos" in device["model"] else "nmos"
        drawing.pcell(kind, x, base[slot], model=device["model"], w=f"{round(w[slot] * fingers, 3)}u", l=device["l"],
                      ng=str(fingers))
        if kind == "pmos":
            drawing.box("pSD", x - 0.2, base[slot] - 0.3, x + PITCH, base[slot] + w[slot] + 0.3)
        for span in outer + (CENTRE,):
            drawing.box("Metal1", x + span[0], base[slot], x + span[1], base[slot] + w[slot])
    top, bottom = y + row.height, y

    def gate_contact(centre):
        drawing.box("GatPoly", x + POLY[0], centre - 0.065, x + PAD[0], centre + 0.065)
        drawing.box("GatPoly", x + PAD[0], centre - 0.15, x + PAD[1], centre + 0.15)
        drawing.box("Cont", x + PAD[0] + 0.07, centre - 0.08, x + PAD[0] + 0.23, centre + 0.08)

    def column(span, y1, y2):
        drawing.box("Metal1", x + span[0], y1, x + span[1], y2)

    def join_gates(y1, y2):
        for strip in strips:
            drawing.box("GatPoly", x + strip[0], y1, x + strip[1], y2)

    if nets is None:
        # tie every dummy terminal to its rail
        pmos = [slot for slot in ("upper", "top") if slot in devices]
        nmos = [slot for slot in ("bottom", "lower") if slot in devices]
        for span in outer + (CENTRE,):
            if pmos:
                column(span, base[pmos[0]], top)
            if nmos:
                column(span, bottom, base[nmos[-1]] + w[nmos[-1]])
        if "top" in devices:
            gate_contact(y + row.gate["top"])
            column(GATE, y + row.gate["top"] - 0.13, top)
            if "upper" in devices:
                join_gates(base["upper"] + w["upper"], base["top"])
        if "bottom" in devices:
            gate_contact(y + row.gate["bottom"])
            column(GATE, bottom, y + row.gate["bottom"] + 0.13)
            if "lower" in devices:
                join_gates(base["bottom"] + w["bottom"], base["lower"])
        return []

    # join the inverter gates in Metal1, which keeps the input poly away from the output column
    in_gate, upper_gate = y + row.gate["lower"], base["upper"] - 0.135
    gate_contact(in_gate)
    gate_contact(upper_gate)
    # merge the two gate pads where they would sit closer than the poly spacing
    if upper_gate - in_gate < 0.48:
        drawing.box("GatPoly", x + PAD[0], in_gate, x + PAD[1], upper_gate)
    reach = y + row.track("m", nets["out"])
    column(CENTRE, min(base["lower"], reach - 0.145), max(base["upper"] + w["upper"], reach + 0.145))
    reach = y + row.track("m", nets["in"])
    column(GATE, min(in_gate - 0.13, reach - 0.145), max(upper_gate + 0.13, reach + 0.145))
    vias = [(CENTRE, "m", nets["out"]), (GATE, "m", nets["in"])]

    # take the sources to the switches, or to the rails in a driver
    if "top" in devices:
        gate_contact(y + row.gate["top"])
        for span in outer:
            column(span, base["upper"], base["top"] + w["top"])
        column(CENTRE, base["top"], top)
        column(GATE, y + row.band["sp"] - 0.05, y + row.gate["top"] + 0.13)
        vias += [(span, "sp", nets["sp"]) for span in outer] + [(GATE, "sp", nets["enb"])]
    else:
        for span in outer:
            column(span, base["upper"], top)
    if "bottom" in devices:
        gate_contact(y + row.gate["bottom"])
        for span in outer:
            column(span, base["bottom"], base["lower"] + w["lower"])
        column(CENTRE, bottom, base["bottom"] + w["bottom"])
        column(GATE, y + row.gate["bottom"] - 0.13, y + row.band["sn"] + len(row.tracks["sn"]) * TRACK - 0.17)
        vias += [(span, "sn", nets["sn"]) for span in outer] + [(GATE, "sn", nets["en"])]
    else:
        for span in outer:
            column(span, bottom, base["lower"] + w["lower"])
    for span, band, net in vias:
        centre, level = x + (span[0] + span[1]) / 2, y + row.track(band, net)
        drawing.via1(centre, level)
        if band == "m" and row.metal == "Metal3" and net not in row.lower:
            drawing.box("Metal2", centre - 0.18, level - 0.21, centre + 0.18, level + 0.21)
            drawing.via2(centre, level)
            if row.metals[net] == "Metal4":
                drawing.box("Metal3", centre - 0.18, level - 0.21, centre + 0.18, level + 0.21)
                drawing.via3(centre, level)
    return vias


def draw_rails(drawing, row, y, x1, x2, tiles):
    """Rails of one row with the substrate and well ties under them, and its NWell."""
    drawing.box("Metal1", x1, y, x2, y + 0.5)
    drawing.box("Metal1", x1, y + row.height - 0.5, x2, y + row.height)
    for x in tiles:
        drawing.box("Activ", x, y + 0.1, x + PITCH, y + 0.4)
        drawing.box("pSD", x - 0.03, y + 0.07, x + PITCH + 0.03, y + 0.43)
        drawing.box("Activ", x, y + row.height - 0.4, x + PITCH, y + row.height - 0.1)
        for dx in (0.2, 0.8):
            drawing.box("Cont", x + dx, y + 0.17, x + dx + 0.16, y + 0.33)
            drawing.box("Cont", x + dx, y + row.height - 0.33, x + dx + 0.16, y + row.height - 0.17)
    if tiles:
        drawing.box("NWell", min(tiles) - 0.31, y + row.base["upper"] - 0.31, max(tiles) + PITCH + 0.31, y + row.height + 0.14)


def pins(cell, layout):
    """Metal1 pin boxes of a PCell variant, in its own coordinates."""
    boxes = [shape.dbbox() for shape in cell.shapes(layout.layer(8, 2)).each()]
    assert len(boxes) == 2, f"{cell.name}: expected two Metal1 pins, found {len(boxes)}"
    return boxes


def via_stack(drawing, x, y, metal):
    """Via1 up to the given metal, with a pad on each metal between."""
    drawing.via1(x, y)
    for pad, via in (("Metal2", drawing.via2), ("Metal3", drawing.via3)):
        if metal == pad:
            return
        drawing.box(pad, x - 0.18, y - 0.21, x + 0.18, y + 0.21)
        via(x, y)


def tap(drawing, x, y, metal):
    """A Metal2 line's end on the spine of its net, in Metal3 or Metal4."""
    drawing.via2(x, y)
    if metal == "Metal4":
        drawing.box("Metal3", x - 0.18, y - 0.21, x + 0.18, y + 0.21)
        drawing.via3(x, y)


def draw_stage(name, cells, rows=3):
    stage = Stage(name, cells)
    drawing = Drawing(name)
    devices = {slot: stage.slots[slot] for slot in ("top", "upper", "lower", "bottom")}

    # place every block's parts in common centroid: the array halves, and the halves of the shared groups below
    placed = {}
    for (tier, letter), parts in blocks(stage).items():
        places, active_rows, columns = centroid_places(parts, rows if tier == "array" else 1)
        tiles = {}
        for part in parts:
            for r, c in sorted(places[part["name"]]):
                tiles[(r + active_rows // 2 + 1, c + columns // 2 + 1)] = dict(part["nets"], fingers=part["fingers"])
        placed[(tier, letter)] = {"tiles": tiles, "rows": active_rows + 2, "columns": columns + 2}
        moments = {}
        for part in parts:
            total = moments.setdefault(part["name"][0], [0, 0, 0])
            for p in places[part["name"]]:
                total[0] += part["fingers"] * p[0]
                total[1] += part["fingers"] * p[1]
            total[2] += part["fingers"] * part["count"]
        offset = max(abs(total[axis]) / total[2] for total in moments.values() for axis in (0, 1))
        print(f"  {tier} {letter}: {sum(total[2] for total in moments.values())} fingers of {len(moments)} groups"
              f" in {len(tiles)} tiles on {active_rows} x {columns} places, largest centroid offset {offset:.3f} places")
    tiers = [tier for tier in ("array", "common") if (tier, "P") in placed]
    halves = {letter: placed[("array", letter)] for letter in "PN"}

    # order the tracks of each tier, shared nets first so that both halves agree
    roles = {"sp": ("sp", "enb"), "m": ("in", "out"), "sn": ("sn", "en")}
    tracks, rows_of = {}, {}
    widths = {slot: float(number(d["w"]) * 1e6) for slot, d in devices.items()}
    for tier in tiers:
        used = {letter: {band: [] for band in roles} for letter in "PN"}
        for letter in "PN":
            block = placed.get((tier, letter), {"tiles": {}})
            for key in sorted(block["tiles"]):
                for band, names in roles.items():
                    for role in names:
                        net = block["tiles"][key][role]
                        if net not in used[letter][band]:
                            used[letter][band].append(net)
        # keep the stage input and output tracks apart, with the inner nodes between them
        outputs = {tile["out"] for block in placed.values() for tile in block["tiles"].values()}
        for letter in "PN":
            used[letter]["m"].sort(key=lambda net: 1 if net not in stage.ports else 2 if net in outputs else 0)
        for letter in "PN":
            shared = {band: sorted(set(used["P"][band]) & set(used["N"][band])) for band in roles}
            tracks[(tier, letter)] = {band: shared[band] + [net for net in used[letter][band] if net not in shared[band]]
                                      for band in roles}
        sizes = {band: max(len(tracks[(tier, letter)][band]) for letter in "PN") for band in roles}
        for letter in "PN":
            own = tracks[(tier, letter)]
            rows_of[(tier, letter)] = Row(widths, {band: own[band] + [None] * (sizes[band] - len(own[band])) for band in roles})

        # run a signal that both halves use in Metal2, since its Metal3 track would cross the other spines
        shared_signals = set(tracks[(tier, "P")]["m"]) & set(tracks[(tier, "N")]["m"])

        # alternate a half's own signal tracks between Metal3 and Metal4, so that close tracks still couple little
        for letter in "PN":
            half_row = rows_of[(tier, letter)]
            half_row.lower = shared_signals
            own = [net for net in half_row.tracks["m"] if net is not None and net not in shared_signals]
            half_row.metals = {net: "Metal4" if k % 2 else "Metal3" for k, net in enumerate(own)}
            assert len(own) < 4, name + ": a second Metal4 track would cross the first one's spine"

    # order the spines in the channel between the halves, with the Metal4 track's nearest to its half
    nets = {letter: [] for letter in "PN"}
    for tier in tiers:
        for letter in "PN":
            own, row = tracks[(tier, letter)], rows_of[(tier, letter)]
            for net in sorted(own["m"], key=lambda net: row.metals.get(net) != "Metal4") + own["sp"] + own["sn"]:
                if net not in nets[letter]:
                    nets[letter].append(net)
    shared = [net for net in nets["P"] if net in nets["N"] and net not in ("vreg", "vss")]
    spines = [net for net in nets["P"] if net not in shared + ["vreg", "vss"]]
    spines += ["vss"] + shared + ["vreg"]
    spines += [net for net in reversed(nets["N"]) if net not in spines]
    signals = {net for key in tracks for net in tracks[key]["m"]}

    def spine_metal(net):
        return "Metal4" if net in signals else "Metal3"

    # keep the signal spines apart from each other and from the rest
    width = halves["P"]["columns"] * PITCH
    channel = width + 0.8
    spine_x, x = {}, channel + 0.1 - TRACK
    for k, net in enumerate(spines):
        x += SPINE if net in signals or (k and spines[k - 1] in signals) else TRACK
        spine_x[net] = x
    far = spine_x[spines[-1]] + 0.9
    drawing.axis = far + width
    mid = drawing.axis / 2
    row = rows_of[("array", "P")]
    total_rows = halves["P"]["rows"]

    # give each load resistor the half that holds one of its nodes, and tie it to the other node's spine
    loads = []
    for resistor in stage.resistors:
        first, second, bulk = resistor["nodes"]
        assert bulk == "vss", f"{resistor['name']}: an rppd body sits on the substrate, so its bulk must be vss"
        owners = [(sum(node in (tile["in"], tile["out"]) for tile in halves[letter]["tiles"].values()), letter, node, other)
                  for letter in "PN" for node, other in ((first, second), (second, first))]
        count, letter, node, other = max(owners)
        assert count, f"{resistor['name']}: neither node is on a tile of the array"
        assert other in spine_x, f"{resistor['name']}: {other} has no spine to tie to"
        params = {"w": resistor["values"]["w"], "l": resistor["values"]["l"], "b": resistor["values"].get("b", "0")}
        cell = drawing.variant("rppd", **params)
        loads.append({"element": resistor, "letter": letter, "node": node, "other": other, "params": params,
                      "box": cell.dbbox(), "pins": pins(cell, drawing.layout)})

    # set the resistors in the channel beside the dummy row 0, or below the array where they do not fit
    tallest = max((load["box"].height() for load in loads), default=0.0)
    inside = tallest <= row.height - 1.8
    resistor_top = row.height - 0.9 if inside else -1.0
    resistor_zone = 0.0 if inside or not loads else tallest + 2.0

    # set the shared groups below, right against the channel, and low enough for their capacitor
    caps = {}
    for cap in stage.caps:
        node, ground = cap["nodes"]
        assert ground == "vss", f"{cap['name']}: the bottom plate is tied to the ground rail"
        owner = next((key for key in [("array", "P"), ("array", "N"), ("common", "P"), ("common", "N")]
                      if key in placed and node in rows_of[key].tracks["m"]), None)
        assert owner is not None, f"{cap['name']}: {node} is on no tile"
        assert owner not in caps, f"{cap['name']}: one capacitor a block"
        caps[owner] = cap
    cap_size = {key: (float(number(cap["values"]["w"]) * 1e6), float(number(cap["values"]["l"]) * 1e6))
                for key, cap in caps.items()}
    origin = {("array", letter): (0.0, 0.0) for letter in "PN"}
    if "common" in tiers:
        common_row = rows_of[("common", "P")]
        common_rows = placed[("common", "P")]["rows"]
        top = -resistor_zone - 2.0
        y0 = top - common_rows * common_row.pitch
        for key in [("common", "P"), ("common", "N")]:
            if key in caps:
                reach = (common_rows // 2) * common_row.pitch + common_row.track("m", caps[key]["nodes"][0]) + cap_size[key][1] / 2 + 1.0
                y0 = min(y0, top - reach)
        for key in [("common", "P"), ("common", "N")]:
            if key in placed:
                origin[key] = (width - placed[key]["columns"] * PITCH, y0)

    # size the code drivers, one tile each, above the arrays
    inverters = stage.inverters()
    for inverter in inverters:
        for slot in ("upper", "lower"):
            element = inverter[slot]
            inverter[slot] = {"model": element["model"], "w": element["values"]["w"], "l": element["values"]["l"]}
    driver_row = Row({slot: max(float(number(i[slot]["w"]) * 1e6) for i in inverters) for slot in ("upper", "lower")},
                     {"sp": [], "sn": [], "m": list(dict.fromkeys(net for i in inverters for net in (i["in"], i["out"])))},
                     metal="Metal2")
    driver_y = total_rows * row.pitch
    centre = (spine_x[spines[0]] + spine_x[spines[-1]]) / 2
    driver_x = [centre - len(inverters) * PITCH / 2 + k * PITCH for k in range(len(inverters))]
    left = min([origin[key][0] - 2.8 - size[0] - 1.6 for key, size in cap_size.items()] + [min(x for x, _ in origin.values()) - 1.0])
    ends = {}

    for key in placed:
        tier, letter = key
        drawing.mirror = letter == "N"
        block, row = placed[key], rows_of[key]
        x0, y0 = origin[key]
        x_of = {c: x0 + c * PITCH for c in range(block["columns"])}
        block_width = block["columns"] * PITCH

        # draw the tiles
        for r in range(block["rows"]):
            y = y0 + r * row.pitch
            draw_rails(drawing, row, y, x0, x0 + block_width, list(x_of.values()))
            # keep only the slot next to the array in the outer dummy rows
            edge = {0: ["top"], block["rows"] - 1: ["bottom"]}.get(r, list(devices))
            for c in range(block["columns"]):
                tile = block["tiles"].get((r, c))
                draw_tile(drawing, row, x_of[c], y, {slot: devices[slot] for slot in edge}, tile, tile["fingers"] if tile else 2)

        # run each net's tracks from its outermost tile in the row to its spine
        cap = caps.get(key)
        cap_row = block["rows"] // 2
        stack_x = x0 - 1.6
        first = {}
        for (r, c), tile in sorted(block["tiles"].items(), reverse=True):
            for band, names in roles.items():
                for role in names:
                    first[(r, band, tile[role])] = x_of[c] - 0.2
        for r in range(1, block["rows"] - 1):
            y = y0 + r * row.pitch
            for band in roles:
                for net in row.tracks[band]:
                    start = stack_x - 0.35 if cap and net == cap["nodes"][0] and r == cap_row else first.get((r, band, net))
                    if start is None:
                        continue
                    end = drawing.axis - spine_x[net] if drawing.mirror else spine_x[net]
                    track_y = y + row.track(band, net)
                    ends.setdefault(net, []).append(track_y)
                    metal = row.metals[net] if band == "m" and net not in row.lower else "Metal2"
                    drawing.box(metal, start, track_y - 0.1, end + 0.15, track_y + 0.1)
                    if metal != "Metal4":
                        (drawing.via3 if metal == "Metal3" else drawing.via2)(end, track_y)
                    if band == "m" and metal == "Metal2":
                        drawing.box("Metal3", end - 0.15, track_y - 0.25, end + 0.15, track_y + 0.25)
                        drawing.via3(end, track_y)

        # place the cap with its top plate on its node's track
        if cap:
            w, l = cap_size[key]
            y = y0 + cap_row * row.pitch + row.track("m", cap["nodes"][0])
            cap_x = x0 - 2.8 - w
            drawing.pcell("cmim", cap_x, y - l / 2, w=cap["values"]["w"], l=cap["values"]["l"])
            metal = row.metals.get(cap["nodes"][0], "Metal2")
            drawing.pcell("via_stack", stack_x, y, b_layer=metal, t_layer="TopMetal1", vn_columns=2, vn_rows=2)
            drawing.box("TopMetal1", cap_x + 0.32, y - 0.82, stack_x, y + 0.82)

            # tie the bottom plate to the ground rail below
            rail = y0 + cap_row * row.pitch + 0.25
            drawing.box("Metal5", cap_x - 0.6, rail - 0.35, cap_x + 0.4, y - l / 2)
            drawing.pcell("via_stack", cap_x - 0.1, rail, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)

    # draw the load resistors, each with its node's pin under that node's spine
    row = rows_of[("array", "P")]
    for load in loads:
        drawing.mirror = load["letter"] == "N"
        box, (upper, lower) = load["box"], sorted(load["pins"], key=lambda pin: (-pin.center().y, pin.center().x))
        node_x, other_x = spine_x[load["node"]], spine_x[load["other"]]
        if drawing.mirror:
            node_x, other_x = drawing.axis - node_x, drawing.axis - other_x
        # centre the pin under the spine where the resistor clears the half's edge and the middle of the channel
        lowest, highest = width + 1.0 - box.left, mid - 0.5 - box.right
        assert lowest <= highest, f"{load['element']['name']}: the resistor is wider than its side of the channel"
        x = min(max(node_x - upper.center().x, lowest), highest)
        y = resistor_top - box.top
        drawing.pcell("rppd", x, y, **load["params"])
        pin_x = min(max(node_x, x + upper.left + 0.2), x + upper.right - 0.2)
        pin_y = y + upper.center().y
        if abs(pin_x - node_x) > 1e-6:
            drawing.via1(pin_x, pin_y)
            drawing.box("Metal2", min(pin_x, node_x) - 0.15, pin_y - 0.15, max(pin_x, node_x) + 0.15, pin_y + 0.15)
            tap(drawing, node_x, pin_y, spine_metal(load["node"]))
        else:
            via_stack(drawing, node_x, pin_y, spine_metal(load["node"]))
        ends[load["node"]].append(pin_y)

        # run the other pin to its node's spine in Metal2
        line_y = y + lower.center().y
        line_x = x + (lower.right - 0.2 if other_x > x + lower.center().x else lower.left + 0.2)
        assert lower.center().y < upper.bottom or (other_x - node_x) * (lower.center().x - upper.center().x) > 0, \
            f"{load['element']['name']}: the line to {load['other']} would cross the other pin"
        drawing.via1(line_x, line_y)
        drawing.box("Metal2", min(line_x, other_x) - 0.15, line_y - 0.15, max(line_x, other_x) + 0.15, line_y + 0.15)
        tap(drawing, other_x, line_y, spine_metal(load["other"]))
        ends.setdefault(load["other"], []).append(line_y)
    drawing.mirror = False

    # run the rails of every tier across both halves and the channel
    bottom = 0.0
    for tier in tiers:
        tier_row, (_, y0) = rows_of[(tier, "P")], origin[(tier, "P")]
        for r in range(placed[(tier, "P")]["rows"]):
            y = y0 + r * tier_row.pitch
            drawing.box("Metal1", left, y, drawing.axis - left, y + 0.5)
            drawing.box("Metal1", left, y + tier_row.height - 0.5, drawing.axis - left, y + tier_row.height)
            for net in ("vreg", "vss"):
                rail = y + (0.25 if net == "vss" else tier_row.height - 0.25)
                drawing.via1(spine_x[net], rail)
                drawing.box("Metal2", spine_x[net] - 0.15, rail - 0.25, spine_x[net] + 0.15, rail + 0.25)
                drawing.via2(spine_x[net], rail)
        bottom = min(bottom, y0)

    # draw the spines
    reach = {net: (min(ends[net]) - 0.4, max(ends[net]) + 0.4) for net in spines if net in ends}
    for net in ("vreg", "vss"):
        reach[net] = (bottom, driver_y + driver_row.height)
    for net in driver_row.tracks["m"]:
        if net in spine_x:
            reach[net] = (reach[net][0], driver_y + driver_row.track("m", net) + 0.3)
    for net, (y1, y2) in reach.items():
        drawing.box(spine_metal(net), spine_x[net] - 0.1, y1, spine_x[net] + 0.1, y2)

    # draw the code drivers
    draw_rails(drawing, driver_row, driver_y, left, drawing.axis - left, driver_x)
    for x, inverter in zip(driver_x, inverters):
        draw_tile(drawing, driver_row, x, driver_y, {"upper": inverter["upper"], "lower": inverter["lower"]}, inverter, 1)
    for net in driver_row.tracks["m"]:
        y = driver_y + driver_row.track("m", net)
        x1 = min(driver_x[0], min(spine_x.values())) - 0.3
        x2 = max(driver_x[-1] + PITCH, max(spine_x.values())) + 0.3
        drawing.box("Metal2", x1, y - 0.1, x2, y + 0.1)
        if net in spine_x:
            drawing.via2(spine_x[net], y)
        elif net in stage.ports:
            drawing.label("Metal2", net, x1 + 0.2, y)
    for rail in (driver_y + 0.25, driver_y + driver_row.height - 0.25):
        net = "vss" if rail < driver_y + 1 else "vreg"
        drawing.via1(spine_x[net], rail)
        drawing.box("Metal2", spine_x[net] - 0.15, rail - 0.25, spine_x[net] + 0.15, rail + 0.25)
        drawing.via2(spine_x[net], rail)

    # label the ports on their spines
    for net in stage.ports:
        if net in spine_x:
            drawing.label(spine_metal(net), net, spine_x[net], reach[net][0] + 0.2)
    return drawing


def main():
    cells, folder = sys.argv[1], sys.argv[2]
    os.makedirs(folder, exist_ok=True)
    for name in ("precursor", "postcursor"):
        print(f"drawing {name}")
        drawing = draw_stage(name, cells)
        drawing.layout.write(os.path.join(folder, name + ".gds"))


if __name__ == "__main__":
    main()
