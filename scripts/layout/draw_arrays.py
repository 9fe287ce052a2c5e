# Precursor and postcursor unit arrays
import os
import re
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "NWell": (31, 0),
          "Metal5": (67, 0), "TopMetal1": (126, 0)}
LABELS = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Tile pitch, track pitches and columns, in um from each device's origin
PITCH, TRACK, SIGNAL, SPINE, ROW_GAP = 1.9, 0.42, 0.7, 1.4, 0.7
LEFT, CENTRE, RIGHT, GATE = (0.045, 0.255), (0.555, 0.765), (1.065, 1.275), (1.455, 1.665)
POLY, SECOND_POLY, PAD = (0.34, 0.47), (0.85, 0.98), (1.41, 1.71)


def number(text):
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumkg])?", text.strip().lower())
    return float(match[1]) * SUFFIX.get(match[2], 1)


def value(text, scope):
    text = text.strip("{}'")
    try:
        return number(text)
    except TypeError:
        return eval(text, {"__builtins__": {}}, dict(scope))


def read_subckts(*paths):
    cards = []
    for path in paths:
        for line in open(path):
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and cards:
                cards[-1] += " " + line[1:]
            elif line.strip() and not line.startswith("*"):
                cards.append(line.strip())
    subckts, current = {}, None
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[2:] if "=" in word)
            current = subckts[words[1]] = {"ports": ports, "params": params, "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            plain = [word for word in words if "=" not in word]
            current["elements"].append({"name": plain[0], "nodes": plain[1:-1], "model": plain[-1],
                                        "values": dict(word.split("=", 1) for word in words if "=" in word)})
    return subckts


class Stage:
    """The composition of one stage, read from its netlist and gm_unit's."""

    def __init__(self, name, cells):
        subckts = read_subckts(os.path.join(cells, "gm_unit.sp"), os.path.join(cells, name + ".sp"))
        unit, stage = subckts["gm_unit"], subckts[name]
        self.name, self.ports = name, stage["ports"]
        self.unit_ports = unit["ports"]
        self.slots = {}
        for device in unit["elements"]:
            drain, _, source, _ = device["nodes"]
            supply = "vreg" if "pmos" in device["model"] else "vss"
            role = ("top" if supply == "vreg" else "bottom") if supply in (drain, source) else ("upper" if supply == "vreg" else "lower")
            self.slots[role] = {"model": device["model"], "w": device["values"]["w"], "l": device["values"]["l"],
                                "m": device["values"].get("m", "1")}
        self.groups, self.caps, self.loose = [], [], []
        defaults = {key: number(text) for key, text in unit["params"].items()}
        for element in stage["elements"]:
            if element["model"] == "gm_unit":
                scope = defaults | {key: value(text, {}) for key, text in element["values"].items()}
                counts = {round(value(slot["m"], scope), 6) for slot in self.slots.values()}
                assert len(counts) == 1 and float(counts.pop()).is_integer(), element["name"] + ": a tile holds one finger of each device"
                count = round(value(self.slots["top"]["m"], scope))
                nets = dict(zip(self.unit_ports, element["nodes"]))
                nets |= {"sp": element["name"].lower() + "_sp", "sn": element["name"].lower() + "_sn"}
                self.groups.append({"name": element["name"], "count": count, "nets": nets})
            elif element["model"] == "cap_cmim":
                self.caps.append(element)
            elif element["model"].startswith("sg13_lv_"):
                self.loose.append(element)

    def half(self, letter):
        return [group for group in self.groups if group["name"][1].upper() == letter]

    def inverters(self):
        """Pairs of loose devices with a common gate and drain, in netlist order."""
        pairs = []
        for pmos in [device for device in self.loose if "pmos" in device["model"]]:
            nmos = next(device for device in self.loose if "nmos" in device["model"]
                        and device["nodes"][:2] == pmos["nodes"][:2])
            pairs.append({"in": pmos["nodes"][1], "out": pmos["nodes"][0], "upper": pmos, "lower": nmos})
        return pairs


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

    def pcell(self, name, x, y, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        turn = db.DTrans(db.DTrans.M90, db.DVector(self.x(x), y)) if self.mirror else db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(self.variants[key].cell_index(), turn))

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


def draw_stage(name, cells, rows=3):
    stage = Stage(name, cells)
    drawing = Drawing(name)
    devices = {slot: stage.slots[slot] for slot in ("top", "upper", "lower", "bottom")}

    # split every group into whole units in pairs about the centre and a few half units
    halves = {}
    for letter in "PN":
        groups = stage.half(letter)
        centre = min((group for group in groups if group["count"] % 2), key=lambda group: group["count"], default=None)
        parts = []
        for group in groups:
            single = group["count"] % 4
            # only the smallest odd group can take the centre, so the others need three half units or more
            if single == 1 and group is not centre and group["count"] >= 5:
                single = 5
            for fingers, count in ((1, single), (2, (group["count"] - single) // 2)):
                if count:
                    parts.append({"name": (group["name"], fingers), "count": count, "nets": group["nets"], "fingers": fingers})

        # place the parts in common centroid
        places, active_rows, columns = centroid_places(parts, rows)
        tiles = {}
        for part in parts:
            for r, c in sorted(places[part["name"]]):
                tiles[(r + active_rows // 2 + 1, c + columns // 2 + 1)] = dict(part["nets"], fingers=part["fingers"])
        halves[letter] = {"tiles": tiles, "rows": active_rows + 2, "columns": columns + 2}
        offset = max(abs(sum(part["fingers"] * p[axis] for part in parts if part["name"][0] == group["name"]
                             for p in places[part["name"]])) / group["count"] for group in groups for axis in (0, 1))
        print(f"  {letter} half: {sum(g['count'] for g in groups)} fingers of {len(groups)} groups in {len(tiles)} tiles"
              f" on {active_rows} x {columns} places, largest centroid offset {offset:.3f} places")

    # order the tracks, shared nets first so that both halves agree
    roles = {"sp": ("sp", "enb"), "m": ("in", "out"), "sn": ("sn", "en")}
    used = {letter: {band: [] for band in roles} for letter in halves}
    for letter, half in halves.items():
        for key in sorted(half["tiles"]):
            for band, names in roles.items():
                for role in names:
                    net = half["tiles"][key][role]
                    if net not in used[letter][band]:
                        used[letter][band].append(net)
    # keep the stage input and output tracks apart, with the inner nodes between them
    outputs = {tile["out"] for half in halves.values() for tile in half["tiles"].values()}
    for letter in halves:
        used[letter]["m"].sort(key=lambda net: 1 if net not in stage.ports else 2 if net in outputs else 0)
    tracks = {}
    for letter in halves:
        tracks[letter] = {}
        for band in roles:
            shared = sorted(set(used["P"][band]) & set(used["N"][band]))
            tracks[letter][band] = shared + [net for net in used[letter][band] if net not in shared]
    sizes = {band: max(len(tracks[letter][band]) for letter in tracks) for band in roles}
    rows_of = {letter: Row({slot: float(number(d["w"]) * 1e6) for slot, d in devices.items()},
                           {band: tracks[letter][band] + [None] * (sizes[band] - len(tracks[letter][band])) for band in roles})
               for letter in halves}
    row = rows_of["P"]

    # run a signal that both halves use in Metal2, since its Metal3 track would cross the other spines
    shared_signals = set(tracks["P"]["m"]) & set(tracks["N"]["m"])

    # alternate a half's own signal tracks between Metal3 and Metal4, so that close tracks still couple little
    for half_row in rows_of.values():
        half_row.lower = shared_signals
        own = [net for net in half_row.tracks["m"] if net is not None and net not in shared_signals]
        half_row.metals = {net: "Metal4" if k % 2 else "Metal3" for k, net in enumerate(own)}
        assert len(own) < 4, name + ": a second Metal4 track would cross the first one's spine"

    # order the spines in the channel between the halves, with the Metal4 track's nearest to its half
    nets = {letter: sorted(tracks[letter]["m"], key=lambda net: rows_of[letter].metals.get(net) != "Metal4")
            + tracks[letter]["sp"] + tracks[letter]["sn"] for letter in halves}
    shared = [net for net in nets["P"] if net in nets["N"] and net not in ("vreg", "vss")]
    spines = [net for net in nets["P"] if net not in shared + ["vreg", "vss"]]
    spines += ["vss"] + shared + ["vreg"]
    spines += [net for net in reversed(nets["N"]) if net not in spines]
    signals = set(tracks["P"]["m"] + tracks["N"]["m"])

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
    total_rows = max(half["rows"] for half in halves.values())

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
    mid = (spine_x[spines[0]] + spine_x[spines[-1]]) / 2
    driver_x = [mid - len(inverters) * PITCH / 2 + k * PITCH for k in range(len(inverters))]

    # set the caps beside the outer edge of each half
    caps = {cap["name"][1].upper(): cap for cap in stage.caps}
    cap_row = total_rows // 2
    stack_x = -1.6
    cap_size = {letter: (float(number(cap["values"]["w"]) * 1e6), float(number(cap["values"]["l"]) * 1e6))
                for letter, cap in caps.items()}
    left = min([-2.8 - size[0] - 1.6 for size in cap_size.values()] + [-1.0])
    drawing.axis = far + width
    ends = {}

    for letter in "PN":
        drawing.mirror = letter == "N"
        half, row = halves[letter], rows_of[letter]
        x_of = {c: c * PITCH for c in range(half["columns"])}

        # draw the tiles
        for r in range(half["rows"]):
            y = r * row.pitch
            draw_rails(drawing, row, y, 0.0, width, list(x_of.values()))
            # keep only the slot next to the array in the outer dummy rows
            edge = {0: ["top"], half["rows"] - 1: ["bottom"]}.get(r, list(devices))
            for c in range(half["columns"]):
                tile = half["tiles"].get((r, c))
                draw_tile(drawing, row, x_of[c], y, {slot: devices[slot] for slot in edge}, tile, tile["fingers"] if tile else 2)

        # run each net's tracks from its outermost tile in the row to its spine
        cap = caps.get(letter)
        first = {}
        for (r, c), tile in sorted(half["tiles"].items(), reverse=True):
            for band, names in roles.items():
                for role in names:
                    first[(r, band, tile[role])] = x_of[c] - 0.2
        for r in range(1, half["rows"] - 1):
            y = r * row.pitch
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
            w, l = cap_size[letter]
            y = cap_row * row.pitch + row.track("m", cap["nodes"][0])
            cap_x = -2.8 - w
            drawing.pcell("cmim", cap_x, y - l / 2, w=cap["values"]["w"], l=cap["values"]["l"])
            drawing.pcell("via_stack", stack_x, y, b_layer=row.metals[cap["nodes"][0]], t_layer="TopMetal1", vn_columns=2, vn_rows=2)
            drawing.box("TopMetal1", cap_x + 0.32, y - 0.82, stack_x, y + 0.82)

            # tie the bottom plate to the ground rail below
            rail = cap_row * row.pitch + 0.25
            drawing.box("Metal5", cap_x - 0.6, rail - 0.35, cap_x + 0.4, y - l / 2)
            drawing.pcell("via_stack", cap_x - 0.1, rail, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
    drawing.mirror = False

    # run the rails across both halves and the channel
    row = rows_of["P"]
    for r in range(total_rows):
        drawing.box("Metal1", left, r * row.pitch, drawing.axis - left, r * row.pitch + 0.5)
        drawing.box("Metal1", left, r * row.pitch + row.height - 0.5, drawing.axis - left, r * row.pitch + row.height)

    # draw the spines and their rail vias
    reach = {net: (min(ends[net]) - 0.4, max(ends[net]) + 0.4) for net in spines if net in ends}
    for net in ("vreg", "vss"):
        reach[net] = (0.0, driver_y + driver_row.height)
        for r in range(total_rows):
            rail = r * row.pitch + (0.25 if net == "vss" else row.height - 0.25)
            drawing.via1(spine_x[net], rail)
            drawing.box("Metal2", spine_x[net] - 0.15, rail - 0.25, spine_x[net] + 0.15, rail + 0.25)
            drawing.via2(spine_x[net], rail)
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
