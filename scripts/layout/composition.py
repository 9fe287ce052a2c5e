# Stage composition for the unit arrays
import os
import re

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2], 1)


def value(text, scope):
    text = text.strip("{}'")
    try:
        return number(text)
    except ValueError:
        return eval(text, {"__builtins__": {}}, dict(scope))


def read_subckts(*paths):
    cards = []
    for path in paths:
        with open(path) as lines:
            for line in lines:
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
    """The composition of one stage, read from its netlist and gm_unit's.

    A unit group belongs to the P or N half by the second letter of its name. Any other letter (XC... for the
    common-mode units) makes it a group that both halves share."""

    def __init__(self, name, cells):
        paths = [os.path.join(cells, "gm_unit.sp"), os.path.join(cells, name + ".sp")]
        for path in paths:
            if not os.path.isfile(path):
                raise FileNotFoundError(f"{path}: no such netlist")
        subckts = read_subckts(*paths)
        for cell in ("gm_unit", name):
            if cell not in subckts:
                raise ValueError(f"no .subckt {cell} in {' or '.join(paths)}")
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
        self.groups, self.caps, self.resistors, self.loose = [], [], [], []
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
            elif element["model"] == "rppd":
                self.resistors.append(element)
            elif element["model"].startswith("sg13_lv_"):
                self.loose.append(element)
            else:
                raise ValueError(f"{name}: {element['name']} is a {element['model']}, which the array does not draw")

    def half(self, letter):
        return [group for group in self.groups if group["name"][1].upper() == letter]

    def common(self):
        """The shared groups, each split over both halves, the odd finger to the P half."""
        shares = {"P": [], "N": []}
        for group in self.groups:
            if group["name"][1].upper() in "PN":
                continue
            for letter, count in (("P", (group["count"] + 1) // 2), ("N", group["count"] // 2)):
                if count:
                    shares[letter].append(dict(group, count=count))
        return shares

    def inverters(self):
        """Pairs of loose devices with a common gate and drain, in netlist order."""
        pairs = []
        for pmos in [device for device in self.loose if "pmos" in device["model"]]:
            nmos = next(device for device in self.loose if "nmos" in device["model"]
                        and device["nodes"][:2] == pmos["nodes"][:2])
            pairs.append({"in": pmos["nodes"][1], "out": pmos["nodes"][0], "upper": pmos, "lower": nmos})
        return pairs


def split(groups):
    """Parts of whole-unit (two-finger) and half-unit tiles for the groups of one block.

    Whole tiles go in pairs about the centre, so a group's remainder of up to three fingers becomes half-unit
    tiles. Only the smallest odd group can take the centre, so another odd group gets five half units."""
    centre = min((group for group in groups if group["count"] % 2), key=lambda group: group["count"], default=None)
    parts = []
    for group in groups:
        single = group["count"] % 4
        if single == 1 and group is not centre and group["count"] >= 5:
            single = 5
        for fingers, count in ((1, single), (2, (group["count"] - single) // 2)):
            if count:
                parts.append({"name": (group["name"], fingers), "count": count, "nets": group["nets"], "fingers": fingers})
    return parts


def blocks(stage):
    """The parts of every block: the two halves of the array, and the halves of the shared groups."""
    result = {("array", letter): split(stage.half(letter)) for letter in "PN"}
    for letter, groups in stage.common().items():
        if groups:
            result[("common", letter)] = split(groups)
    return result
