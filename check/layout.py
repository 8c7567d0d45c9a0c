#!/usr/bin/env python3
# ------------------------------------------------------------------
# layout.py  guard ring, dummy ring and common-centroid check
# ------------------------------------------------------------------
import argparse
import collections
import json
import math
import re
import statistics
import sys
import traceback
from pathlib import Path

# A missing klayout must still end in the FAIL line.
try:
    import klayout.db as db
except ImportError as error:
    db = None
    IMPORT_ERROR = error

CENTROID_LIMIT = 0.01     # um
PITCH_LIMIT    = 1.6      # pitches
GRID_LIMIT     = 0.0      # um
TOLERANCE      = 1e-6     # added to every limit
PITCH_GRID     = 0.005    # um
DUMMY_GROUP    = "dummy"

LAYERS = {
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "polyrs": (66, 13),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "via4":   (71, 44),
    "met5":   (72, 20),
    "capm":   (89, 44),
    "urpm":   (79, 20),
    "dnwell": (64, 18),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "nwell":  (64, 20),
    "pnpid":  (82, 44),
}

LABEL_LAYERS    = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
LABEL_DATATYPES = (5, 16)

# via3 over capm reaches the top plate, elsewhere it joins met3 to met4.
# Poly under the resistor marker is a device body, not a wire.
CONDUCTORS  = ["sd", "poly_wire", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
               "met3", "via3_plate", "capm", "via3_capm", "met4", "via4", "met5"]
CONNECTIONS = [
    ("sd",         "licon"),
    ("poly_wire",  "licon"),
    ("tap",        "licon"),
    ("licon",      "li"),
    ("li",         "mcon"),
    ("mcon",       "met1"),
    ("met1",       "via1"),
    ("via1",       "met2"),
    ("met2",       "via2"),
    ("via2",       "met3"),
    ("met3",       "via3_plate"),
    ("via3_plate", "met4"),
    ("capm",       "via3_capm"),
    ("via3_capm",  "met4"),
    ("met4",       "via4"),
    ("via4",       "met5"),
]

TERMINALS    = {"mos": ("d", "g", "s"), "mim": ("top", "bottom"), "res": ("r0", "r1"),
                "pnp": ("e", "b", "c")}
RING_IMPLANT = {"ptap": "psdm", "ntap": "nsdm"}
IMPLANTS     = {"n": "nsdm", "p": "psdm"}
MIM_DEVICE   = "cap_mim_m3_1"
RES_DEVICE   = re.compile(r"res_xhigh_po_(\d+)p(\d\d)")
PNP_DEVICE   = re.compile(r"pnp_05v5_W(\d+)p(\d\d)L(\d+)p(\d\d)")


class ArgumentFailure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ArgumentFailure(message)


# ================================================================ descriptor

class Group:
    def __init__(self, array, kind, record, device_type, size):
        self.array     = array
        self.kind      = kind
        self.name      = record["name"]
        self.full      = f"{array}.{self.name}"
        self.nets      = record["nets"]
        self.units     = record["units"]
        self.matched   = record["matched"]
        self.signature = signature(kind, device_type, self.nets)
        self.size      = size
        self.devices   = []

    # A group without a size takes a device of any size.
    def takes(self, device):
        if self.signature != device.signature:
            return False
        return self.size is None or self.size == device.size

    def overlaps(self, other):
        if self.signature != other.signature:
            return False
        return self.size is None or other.size is None or self.size == other.size


class Array:
    def __init__(self, name, kind, groups):
        self.name   = name
        self.kind   = kind
        self.groups = groups


class Ring:
    def __init__(self, record, guards):
        self.name   = record["name"]
        self.kind   = record["kind"]
        self.net    = record["net"]
        self.dnwell = record["dnwell"]
        self.guards = guards


def ordered(first, second):
    return tuple(sorted((first, second), key=lambda net: (net is None, net or "")))


def signature(kind, device_type, nets):
    if kind == "mos":
        return ("mos", device_type, nets["g"], ordered(nets["d"], nets["s"]))
    if kind == "res":
        return ("res", device_type, ordered(nets["r0"], nets["r1"]))
    if kind == "pnp":
        return ("pnp", device_type, nets["e"], nets["b"], nets["c"])
    return ("mim", nets["top"], nets["bottom"])


class DescriptorReader:
    def __init__(self, path):
        self.path   = path
        self.faults = []

    def fault(self, text):
        self.faults.append(f"descriptor {self.path}: {text}")

    def field(self, record, key, shape, where):
        if key not in record:
            self.fault(f"{where} has no key {key}")
            return None
        value = record[key]
        checks = {
            "text":   lambda v: isinstance(v, str) and v.strip() != "",
            "list":   lambda v: isinstance(v, list),
            "object": lambda v: isinstance(v, dict),
            "flag":   lambda v: isinstance(v, bool),
            "count":  lambda v: isinstance(v, int) and not isinstance(v, bool) and v > 0,
        }
        wording = {
            "text":   "a non-empty string",
            "list":   "a list",
            "object": "an object",
            "flag":   "true or false",
            "count":  "a positive integer",
        }
        if not checks[shape](value):
            self.fault(f"{where}.{key} is not {wording[shape]} ({json.dumps(value)})")
            return None
        return value

    def read(self, data, cell):
        if not isinstance(data, dict):
            self.fault("not a JSON object")
            return None

        name = self.field(data, "cell", "text", "top level")
        if name is not None and name != cell:
            self.fault(f"cell is {name}, not {cell}")
        arrays = self.read_arrays(self.field(data, "arrays", "list", "top level"))
        rings  = self.field(data, "rings", "list", "top level")
        if arrays is None or rings is None or self.faults:
            return None

        groups = {group.full: group for array in arrays for group in array.groups}
        rings  = self.read_rings(rings, groups)
        labels = self.read_labels(data.get("labels", []))
        if self.faults:
            return None
        return arrays, rings, labels

    # Nets without a port, named by the dictionary at a point of their metal
    def read_labels(self, records):
        if not isinstance(records, list):
            self.fault(f"labels is not a list ({json.dumps(records)})")
            return []
        labels = []
        for index, record in enumerate(records):
            where = f"labels[{index}]"
            if not isinstance(record, dict):
                self.fault(f"{where} is not an object")
                continue
            net   = self.field(record, "net", "text", where)
            layer = self.field(record, "layer", "text", where)
            point = [record.get(key) for key in ("x", "y")]
            if layer is not None and layer not in LABEL_LAYERS:
                self.fault(f"{where}.layer is {json.dumps(layer)}, not one of {', '.join(LABEL_LAYERS)}")
                layer = None
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                       and math.isfinite(value) for value in point):
                self.fault(f"{where} has no finite x and y ({json.dumps(point)})")
                continue
            if net is not None and layer is not None:
                labels.append((net, layer, point[0], point[1]))
        return labels

    def read_arrays(self, records):
        if records is None:
            return None
        if not records:
            self.fault("arrays is empty, so there is nothing to check")
        arrays = []
        names = set()
        for index, record in enumerate(records):
            where = f"arrays[{index}]"
            if not isinstance(record, dict):
                self.fault(f"{where} is not an object")
                continue
            name   = self.field(record, "name", "text", where)
            kind   = self.field(record, "kind", "text", where)
            groups = self.field(record, "groups", "list", where)
            if kind is not None and kind not in TERMINALS:
                self.fault(f"{where}.kind is {json.dumps(kind)}, not one of {', '.join(TERMINALS)}")
                kind = None
            if name is not None and name in names:
                self.fault(f"array {name} is given twice")
            names.add(name)
            if groups is not None and not groups:
                self.fault(f"{where}.groups is empty")
            if name is None or kind is None or groups is None:
                continue
            arrays.append(Array(name, kind, self.read_groups(name, kind, groups, where)))
        return arrays

    def read_groups(self, array, kind, records, where_array):
        groups = []
        for index, record in enumerate(records):
            where = f"{where_array}.groups[{index}]"
            if not isinstance(record, dict):
                self.fault(f"{where} is not an object")
                continue
            name    = self.field(record, "name", "text", where)
            device  = self.field(record, "device", "text", where)
            nets    = self.field(record, "nets", "object", where)
            units   = self.field(record, "units", "count", where)
            matched = self.field(record, "matched", "flag", where)
            size    = self.read_size(kind, record, where)

            device_type = None
            if device is not None:
                device_type = self.device_type(kind, device, where)
            if nets is not None:
                nets = self.read_nets(kind, nets, where)
            if None in (name, device_type, nets, units, matched) or size is False:
                continue

            group = Group(array, kind, record, device_type, size)
            for other in groups:
                if other.name == group.name:
                    self.fault(f"group {group.full} is given twice")
                elif other.overlaps(group):
                    self.fault(f"groups {other.full} and {group.full} have the same device and nets")
            groups.append(group)
        return groups

    # Gate width and length of a mos group, both or neither, in grid steps
    def read_size(self, kind, record, where):
        given = [key for key in ("w", "l") if key in record]
        if not given:
            return None
        if kind != "mos":
            self.fault(f"{where} gives {' and '.join(given)}, which only a mos group may")
            return False
        if len(given) == 1:
            self.fault(f"{where} gives {given[0]} without {'l' if given[0] == 'w' else 'w'}")
            return False
        size = []
        for key in ("w", "l"):
            value = record[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                self.fault(f"{where}.{key} is not a positive number ({json.dumps(value)})")
                return False
            size.append(round(value / PITCH_GRID))
        return tuple(size)

    def device_type(self, kind, device, where):
        if kind == "mim":
            if device != MIM_DEVICE:
                self.fault(f"{where}.device is {device}, not {MIM_DEVICE}")
                return None
            return "cap"
        if kind == "res":
            match = RES_DEVICE.fullmatch(device)
            if not match:
                self.fault(f"{where}.device is {device}, not res_xhigh_po_W with W as in 5p73")
                return None
            return ("xhigh", int(match.group(1)) * 1000 + int(match.group(2)) * 10)
        if kind == "pnp":
            return pnp_type(device, where, self.fault)
        for prefix, device_type in (("nfet", "n"), ("pfet", "p")):
            if device.startswith(prefix):
                return device_type
        self.fault(f"{where}.device {device} starts with neither nfet nor pfet")
        return None

    def read_nets(self, kind, nets, where):
        terminals = TERMINALS[kind]
        good = True
        for terminal in terminals:
            if self.field(nets, terminal, "text", f"{where}.nets") is None:
                good = False
        for terminal in nets:
            if terminal not in terminals:
                self.fault(f"{where}.nets has terminal {terminal}, not one of {', '.join(terminals)}")
                good = False
        return nets if good else None

    def read_rings(self, records, groups):
        rings = []
        names = set()
        for index, record in enumerate(records):
            where = f"rings[{index}]"
            if not isinstance(record, dict):
                self.fault(f"{where} is not an object")
                continue
            name   = self.field(record, "name", "text", where)
            kind   = self.field(record, "kind", "text", where)
            net    = self.field(record, "net", "text", where)
            dnwell = self.field(record, "dnwell", "flag", where)
            guards = self.field(record, "guards", "list", where)
            if kind is not None and kind not in RING_IMPLANT:
                self.fault(f"{where}.kind is {json.dumps(kind)}, not ptap or ntap")
                kind = None
            if name is not None and name in names:
                self.fault(f"ring {name} is given twice")
            names.add(name)
            if guards is not None and not guards:
                self.fault(f"{where}.guards is empty")

            guarded = []
            for entry in guards or []:
                if not isinstance(entry, str) or entry not in groups:
                    self.fault(f"{where}.guards names {json.dumps(entry)}, which is no ARRAY.GROUP of the descriptor")
                else:
                    guarded.append(groups[entry])
            if None in (name, kind, net, dnwell, guards):
                continue
            rings.append(Ring(record, guarded))
        return rings


def read_descriptor(path, cell, problems):
    if not path.is_file():
        problems.append(f"no descriptor at {path}")
        return None
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        problems.append(f"cannot read descriptor {path} ({first_line(error)})")
        return None
    reader = DescriptorReader(path)
    result = reader.read(data, cell)
    problems.extend(reader.faults)
    return result


# ================================================================ layout

def first_line(error):
    text = str(error).strip().splitlines()
    return text[0] if text else type(error).__name__


def read_gds(path, cell, problems):
    if not path.is_file():
        problems.append(f"no GDS at {path}")
        return None
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        problems.append(f"cannot read GDS {path} ({first_line(error)})")
        return None
    tops = [top.name for top in layout.top_cells()]
    if not tops:
        problems.append(f"cannot read GDS {path} (no cells)")
        return None
    if tops != [cell]:
        problems.append(f"top cell of {path} is {', '.join(tops)}, not {cell}")
        return None
    return layout


def inside_point(polygon, dbu):
    # The vertex mean of a convex piece is strictly inside it.
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


class Device:
    def __init__(self, polygon, dbu):
        self.signature = None
        self.size      = None
        self.polygon   = polygon
        self.box       = polygon.bbox()
        self.x         = (self.box.left + self.box.right) / 2 * dbu
        self.y         = (self.box.bottom + self.box.top) / 2 * dbu
        self.groups    = []

    def where(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"


class Geometry:
    def __init__(self, layout, labels=()):
        self.dbu      = layout.dbu
        self.problems = []
        top = layout.top_cell()

        # flat layers
        self.regions = {}
        for name, (number, datatype) in LAYERS.items():
            index = layout.find_layer(number, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            self.regions[name] = region.merged()
        regions = self.regions
        regions["gate"]       = (regions["poly"] & regions["diff"]).merged()
        regions["sd"]         = (regions["diff"] - regions["poly"]).merged()
        regions["body"]       = (regions["poly"] & regions["polyrs"]).merged()
        regions["poly_wire"]  = (regions["poly"] - regions["polyrs"]).merged()
        regions["via3_capm"]  = regions["via3"] & regions["capm"]
        regions["via3_plate"] = regions["via3"] - regions["capm"]

        # connectivity
        self.l2n = db.LayoutToNetlist(top.name, self.dbu)
        for name in CONDUCTORS:
            self.l2n.register(regions[name], name)
            self.l2n.connect(regions[name])
        for lower, upper in CONNECTIONS:
            self.l2n.connect(regions[lower], regions[upper])

        # top-cell labels only
        self.labels = []
        for name, number in LABEL_LAYERS.items():
            texts = db.Texts()
            for datatype in LABEL_DATATYPES:
                index = layout.find_layer(number, datatype)
                if index is None:
                    continue
                for shape in top.shapes(index).each():
                    if shape.is_text():
                        texts.insert(shape.text)
            for net, layer, x, y in labels:
                if layer == name:
                    texts.insert(db.Text(net, db.Trans(round(x / self.dbu), round(y / self.dbu))))
            index = self.l2n.register(texts, f"{name}_label")
            self.l2n.connect(regions[name], texts)
            self.labels.append((name, texts, index))

        self.l2n.extract_netlist()
        self.name_nets()

    def name_nets(self):
        circuit = self.l2n.netlist().top_circuit()
        self.names = {}
        attached = set()
        for net in circuit.each_net() if circuit else []:
            found = []
            for layer, _, index in self.labels:
                for text in self.l2n.texts_of_net(net, index).each():
                    attached.add((layer, text.string, text.x, text.y))
                    if text.string not in found:
                        found.append(text.string)
            if len(found) > 1:
                self.problems.append(f"labels {' and '.join(found)} name one net")
            if found:
                self.names[net.cluster_id] = ",".join(found)

        for layer, texts, _ in self.labels:
            for text in texts.each():
                if (layer, text.string, text.x, text.y) not in attached:
                    x, y = text.x * self.dbu, text.y * self.dbu
                    self.problems.append(f"label {text.string} at ({x:.3f}, {y:.3f}) um touches no {layer}")

    def net(self, layer, polygon):
        net = self.l2n.probe_net(self.regions[layer], inside_point(polygon, self.dbu))
        if net is None:
            return None
        return self.names.get(net.cluster_id)

    def transistors(self):
        regions = self.regions
        devices = []
        for gate in regions["gate"].each():
            area = db.Region(gate)
            device = Device(gate, self.dbu)

            sides = [side for side in regions["sd"].interacting(area).each()
                     if (area.edges() & db.Region(side).edges()).length() > 0]
            if len(sides) != 2:
                self.problems.append(f"gate at {device.where()} touches {len(sides)} source or drain regions, not 2")
                continue

            implants = [kind for kind, layer in IMPLANTS.items() if not (area & regions[layer]).is_empty()]
            if len(implants) != 1 or not (area - regions[IMPLANTS[implants[0]]]).is_empty():
                self.problems.append(f"gate at {device.where()} is not covered by exactly one of nsdm and psdm")
                continue

            nets = {"g": self.net("poly_wire", gate),
                    "d": self.net("sd", sides[0]),
                    "s": self.net("sd", sides[1])}
            device.signature = signature("mos", implants[0], nets)

            # width is the gate edge shared with a source or drain
            width = (area.edges() & db.Region(sides[0]).edges()).length()
            device.size = (round(width * self.dbu / PITCH_GRID),
                           round(area.area() / width * self.dbu / PITCH_GRID))
            devices.append(device)
        return devices

    def capacitors(self):
        devices = []
        for plate in self.regions["capm"].each():
            device = Device(plate, self.dbu)
            if self.l2n.probe_net(self.regions["met3"], inside_point(plate, self.dbu)) is None:
                self.problems.append(f"capm at {device.where()} has no met3 under it")
                continue
            nets = {"top": self.net("capm", plate), "bottom": self.net("met3", plate)}
            device.signature = signature("mim", "cap", nets)
            devices.append(device)
        return devices

    # A body's width is the edge it shares with each of its two heads.
    def resistors(self):
        regions = self.regions
        devices = []
        for body in regions["body"].each():
            area = db.Region(body)
            device = Device(body, self.dbu)

            heads = []
            for head in regions["poly_wire"].interacting(area).each():
                shared = (area.edges() & db.Region(head).edges()).length()
                if shared > 0:
                    heads.append((head, shared))
            if len(heads) != 2:
                self.problems.append(f"resistor at {device.where()} touches {len(heads)} heads, not 2")
                continue
            if not (area - regions["urpm"]).is_empty():
                self.problems.append(f"resistor at {device.where()} is not covered by urpm "
                                     f"(only res_xhigh_po is known)")
                continue
            widths = {round(shared * self.dbu * 1000) for _, shared in heads}
            if len(widths) != 1:
                self.problems.append(f"resistor at {device.where()} has heads of unequal width")
                continue

            nets = {"r0": self.net("poly_wire", heads[0][0]), "r1": self.net("poly_wire", heads[1][0])}
            device.signature = signature("res", ("xhigh", widths.pop()), nets)
            devices.append(device)
        return devices

    def bipolars(self):
        regions = self.regions
        wells = regions["nwell"] & regions["pnpid"]
        emitters = (regions["diff"] & regions["psdm"] & wells) - regions["poly"]
        ntaps = self.taps("ntap")
        substrate = self.taps("ptap").not_interacting(regions["nwell"]).not_interacting(regions["dnwell"])
        collectors = self.tap_nets(substrate)
        devices = []
        for emitter in emitters.each():
            device = Device(emitter, self.dbu)
            if not emitter.is_box():
                self.problems.append(f"pnp emitter at {device.where()} is not a rectangle")
                continue
            well = wells.interacting(db.Region(emitter))
            bases = self.tap_nets(ntaps.interacting(well))
            if len(bases) != 1 or len(collectors) != 1 or None in bases + collectors:
                self.problems.append(f"pnp at {device.where()} has base taps on {net_list(bases)} "
                                     f"and substrate taps on {net_list(collectors)}, not one net of each")
                continue
            size = (round(device.box.width() * self.dbu * 1000), round(device.box.height() * self.dbu * 1000))
            nets = {"e": self.net("sd", emitter), "b": bases[0], "c": collectors[0]}
            device.signature = signature("pnp", size, nets)
            devices.append(device)
        return devices

    def tap_nets(self, taps):
        nets = []
        for tap in taps.each():
            net = self.net("tap", tap)
            if net not in nets:
                nets.append(net)
        return nets

    def taps(self, kind):
        return (self.regions["tap"] & self.regions[RING_IMPLANT[kind]]).merged()


# ================================================================ rules

def pnp_type(device, where, fault):
    match = PNP_DEVICE.fullmatch(device)
    if not match:
        fault(f"{where}.device {device} is not pnp_05v5_WxpxxLxpxx")
        return None
    # emitter sides in nm
    width, width_hundredths, length, length_hundredths = (int(part) for part in match.groups())
    return (width * 1000 + width_hundredths * 10, length * 1000 + length_hundredths * 10)


def net_list(nets):
    return " and ".join(net or "no label" for net in nets) or "nothing"


def inside(device, area):
    return (db.Region(device.polygon) - area).is_empty()


def pitch(doubled, dbu):
    # Centres are taken doubled, in dbu, so that half grid points compare exactly.
    distinct = sorted(set(doubled))
    if len(distinct) < 2:
        return None
    step = statistics.median((b - a) * dbu / 2 for a, b in zip(distinct, distinct[1:]))
    return math.floor(step / PITCH_GRID + 0.5) * PITCH_GRID


def check_array(array, dbu, lines, problems):
    devices = [device for group in array.groups for device in group.devices]
    if not devices:
        return []
    box = db.Box()
    for device in devices:
        box += device.box
    centre_x = (box.left + box.right) / 2 * dbu
    centre_y = (box.bottom + box.top) / 2 * dbu

    # pitches, one row or column taking the other's
    pitch_x = pitch([device.box.left + device.box.right for device in devices], dbu)
    pitch_y = pitch([device.box.bottom + device.box.top for device in devices], dbu)
    pitch_x = pitch_x or pitch_y
    pitch_y = pitch_y or pitch_x

    # With every centre on one point no distance is taken, so any pitch will do.
    if pitch_x is None:
        pitch_x = pitch_y = 1.0

    # groups of two units or more
    errors = []
    singles = []
    for group in array.groups:
        if not group.matched or not group.devices:
            continue
        if group.units == 1:
            singles.append(group)
            continue
        mean_x = sum(device.x for device in group.devices) / len(group.devices)
        mean_y = sum(device.y for device in group.devices) / len(group.devices)
        error = math.hypot(mean_x - centre_x, mean_y - centre_y)
        errors.append((group, error))
        lines.append((f"group {group.full}", len(group.devices), f"centroid error {error:.4f} um"))
        if error > CENTROID_LIMIT + TOLERANCE:
            problems.append(f"group {group.full} centroid {error:.4f} um from the array centroid "
                            f"(limit {CENTROID_LIMIT} um)")

    if not singles:
        return errors

    # single units as one point-symmetric set
    units = [(group, device) for group in singles for device in group.devices]
    if pitch_x <= 0 or pitch_y <= 0:
        problems.append(f"single units of {array.name}: the pitch of the array rounds to zero")
        return errors
    mean_x = sum(device.x for _, device in units) / len(units)
    mean_y = sum(device.y for _, device in units) / len(units)
    error = math.hypot(mean_x - centre_x, mean_y - centre_y)
    lines.append((f"single units of {array.name}", len(units), f"set centroid error {error:.4f} um"))
    if error > CENTROID_LIMIT + TOLERANCE:
        problems.append(f"single units of {array.name}: set centroid {error:.4f} um from the array centroid "
                        f"(limit {CENTROID_LIMIT} um)")

    for group, device in units:
        distance = math.hypot((device.x - centre_x) / pitch_x, (device.y - centre_y) / pitch_y)
        mirror_x = 2 * centre_x - device.x
        mirror_y = 2 * centre_y - device.y
        partner = min(math.hypot(other.x - mirror_x, other.y - mirror_y) for _, other in units)
        lines.append((f"group {group.full}", 1, f"{distance:.4f} pitches out, partner off {partner:.4f} um"))
        if distance > PITCH_LIMIT + TOLERANCE:
            problems.append(f"single units of {array.name}: {group.full} is {distance:.4f} pitches "
                            f"from the centre (limit {PITCH_LIMIT})")
        if partner > CENTROID_LIMIT + TOLERANCE:
            problems.append(f"single units of {array.name}: {group.full} has no point-symmetric partner")
    return errors


# ================================================================ dummy rings

SIDES = (("to its left", -1, 0), ("to its right", 1, 0), ("below it", 0, -1), ("above it", 0, 1))


def size_text(size, dbu):
    return f"{size[0] * dbu:.3f} x {size[1] * dbu:.3f} um"


def spot(position):
    return f"column {position[0]}, row {position[1]}"


def grid_step(values):
    distinct = sorted(set(values))
    if len(distinct) < 2:
        return None
    return statistics.median_low(b - a for a, b in zip(distinct, distinct[1:]))


# The origin is the phase shared by most corners, so one stray unit is
# reported alone instead of moving the grid under every other unit.
def grid_origin(values, step):
    reference = min(values)
    return statistics.median_low(value - snap(value, reference, step)[0] * step for value in values)


def snap(value, origin, step):
    index = math.floor((value - origin) / step + 0.5)
    return index, value - origin - index * step


def check_dummy_ring(array, dbu, lines, problems):
    title = f"dummy ring of {array.name}"
    if array.kind != "mim":
        lines.append(f"{title} not checked (kind {array.kind}, not mim)")
        return
    if not any(group.name == DUMMY_GROUP for group in array.groups):
        lines.append(f"{title} not checked (no group named {DUMMY_GROUP})")
        return
    units = [(group, device) for group in array.groups for device in group.devices]
    if not units:
        lines.append(f"{title} not checked (no unit is drawn)")
        return

    # full size, the most common one
    def size(device):
        return (device.box.width(), device.box.height())

    counts = collections.Counter(size(device) for _, device in units).most_common()
    if len(counts) > 1 and counts[0][1] == counts[1][1]:
        tied = " and ".join(f"{count} of {size_text(each, dbu)}" for each, count in sorted(counts, reverse=True)
                            if count == counts[0][1])
        lines.append(f"{title} not checked (no most common unit size)")
        problems.append(f"{title}: no unit size is the most common ({tied})")
        return
    full = counts[0][0]

    # pitches and origin from the full-size units
    corners = [(device.box.left, device.box.bottom) for _, device in units if size(device) == full]
    steps = []
    origins = []
    for axis, word in ((0, "column"), (1, "row")):
        values = [corner[axis] for corner in corners]
        step = grid_step(values)
        if step is None:
            lines.append(f"{title} not checked (one {word} of full-size units)")
            problems.append(f"{title}: the full-size units stand in one {word}, so its pitch cannot be measured")
            return
        steps.append(step)
        origins.append(grid_origin(values, step))

    # grid positions from the lower-left corners
    placed = {}
    for group, device in units:
        column, offset_x = snap(device.box.left, origins[0], steps[0])
        row, offset_y = snap(device.box.bottom, origins[1], steps[1])
        offset = math.hypot(offset_x, offset_y) * dbu
        if offset > GRID_LIMIT + TOLERANCE:
            problems.append(f"{title}: {group.full} with its corner at ({device.box.left * dbu:.3f}, "
                            f"{device.box.bottom * dbu:.3f}) um is {offset:.4f} um off the grid of "
                            f"{steps[0] * dbu:.3f} by {steps[1] * dbu:.3f} um")
        placed.setdefault((column, row), []).append((group, device))
    first_column = min(column for column, _ in placed)
    first_row = min(row for _, row in placed)
    # Of units sharing a position, a full-size one stands for it.
    def rank(entry):
        group, device = entry
        return (size(device) != full, group.full, device.box.left, device.box.bottom)

    placed = {(column - first_column, row - first_row): sorted(entries, key=rank)
              for (column, row), entries in placed.items()}
    columns = max(column for column, _ in placed) + 1
    rows = max(row for _, row in placed) + 1
    for position in sorted(placed, key=lambda position: (position[1], position[0])):
        if len(placed[position]) > 1:
            names = " and ".join(group.full for group, _ in placed[position])
            problems.append(f"{title}: {len(placed[position])} units share {spot(position)} ({names})")

    # boundary of dummies
    boundary = [(column, row) for row in range(rows) for column in range(columns)
                if column in (0, columns - 1) or row in (0, rows - 1)]
    gaps = 0
    for position in boundary:
        if position not in placed:
            problem = "no unit there"
        else:
            group, device = placed[position][0]
            if group.name != DUMMY_GROUP:
                problem = f"active unit {group.full} there"
            elif size(device) != full:
                problem = f"a dummy of {size_text(size(device), dbu)} there, not of {size_text(full, dbu)}"
            else:
                continue
        gaps += 1
        problems.append(f"{title} is open at {spot(position)} ({problem})")

    # full-size neighbours of every active unit
    actives = [position for position in sorted(placed, key=lambda position: (position[1], position[0]))
               if placed[position][0][0].name != DUMMY_GROUP]
    fewest = None
    for position in actives:
        group = placed[position][0][0]
        count = 0
        for side, step_x, step_y in SIDES:
            neighbour = placed.get((position[0] + step_x, position[1] + step_y))
            if neighbour is None:
                problems.append(f"{title}: {group.full} at {spot(position)} has no unit {side}")
            elif size(neighbour[0][1]) != full:
                other, device = neighbour[0]
                problems.append(f"{title}: {group.full} at {spot(position)} has {other.full} of "
                                f"{size_text(size(device), dbu)} {side}")
            else:
                count += 1
        if fewest is None or count < fewest[0]:
            fewest = (count, group, position)

    state = "closed" if not gaps else f"open at {gaps}"
    if fewest:
        least = f"fewest full-size neighbours {fewest[0]} ({fewest[1].full} at {spot(fewest[2])})"
    else:
        least = "no active unit"
    lines.append(f"{title} {state}, {len(boundary)} boundary positions on the {columns} by {rows} grid, "
                 f"{len(actives)} active units checked, {least}")


def check_ring(ring, geometry, devices, lines, problems):
    taps = geometry.taps(ring.kind)
    if taps.is_empty():
        problems.append(f"ring {ring.name} has no {ring.kind} tap")
        return
    guarded = [device for group in ring.guards for device in group.devices]
    guards = ", ".join(group.full for group in ring.guards)

    # every hole of every tap loop
    holes = []
    for loop in taps.each():
        if loop.holes() == 0:
            continue
        net = geometry.net("tap", loop)
        for index in range(loop.holes()):
            area = db.Region(db.Polygon(list(loop.each_point_hole(index))))
            held = [device for device in guarded if inside(device, area)]
            holes.append((loop, area, net, held))

    on_net = [hole for hole in holes if hole[2] == ring.net]
    if not on_net:
        problems.append(f"ring {ring.name} is not closed (no {ring.kind} loop on {ring.net} around {guards})")
        for _, _, net, held in holes:
            if len(held) < len(guarded):
                continue
            if net is None:
                problems.append(f"ring {ring.name}: the {ring.kind} loop around {guards} carries no label")
            else:
                problems.append(f"ring {ring.name}: the {ring.kind} loop around {guards} is on {net}, not {ring.net}")
        return

    loop, area, _, held = max(on_net, key=lambda hole: len(hole[3]))
    if len(held) < len(guarded):
        for group in ring.guards:
            if any(device not in held for device in group.devices):
                problems.append(f"ring {ring.name} does not enclose {group.full}")
        return

    if ring.dnwell:
        wells = [well for well in geometry.regions["dnwell"].each()
                 if all(inside(device, db.Region(well)) for device in guarded)]
        outer = db.Region(db.Polygon(list(loop.each_point_hull())))
        if not wells:
            problems.append(f"ring {ring.name} has no dnwell over all of {guards}")
        elif all(not (db.Region(well) - outer).is_empty() for well in wells):
            problems.append(f"ring {ring.name}: its dnwell reaches past the outer edge of the ring")

    count = sum(1 for device in devices if inside(device, area))
    lines.append(f"ring {ring.name} closed, {count} devices inside")


# ================================================================ main

def run(cell, gds, describe, problems, lines):
    descriptor = read_descriptor(describe, cell, problems)
    layout = read_gds(gds, cell, problems)
    if descriptor is None or layout is None:
        return
    arrays, rings, labels = descriptor

    geometry = Geometry(layout, labels)
    devices = (geometry.transistors() + geometry.capacitors() + geometry.resistors()
               + geometry.bipolars())
    problems.extend(geometry.problems)

    # devices to groups
    for device in devices:
        for array in arrays:
            for group in array.groups:
                if group.takes(device):
                    group.devices.append(device)
                    device.groups.append(group)
        if len(device.groups) > 1:
            names = " and ".join(group.full for group in device.groups)
            problems.append(f"device at {device.where()} matches {names}")
    for array in arrays:
        for group in array.groups:
            if not group.devices:
                problems.append(f"group {group.full} named by the dictionary is not drawn")
            elif len(group.devices) != group.units:
                problems.append(f"group {group.full} has {len(group.devices)} units drawn, "
                                f"the dictionary gives {group.units}")

    # centroids
    table = []
    errors = []
    for array in arrays:
        errors += check_array(array, geometry.dbu, table, problems)
    if table:
        width = max(len(name) for name, _, _ in table)
        digits = max(len(str(count)) for _, count, _ in table)
        for name, count, result in table:
            units = "unit " if count == 1 else "units"
            lines.append(f"{name:<{width}}  {count:>{digits}} {units}  {result}")
    worst = None
    for group, error in errors:
        if worst is None or error > worst[1] + 1e-9:
            worst = (group, error)
    if worst:
        lines.append(f"worst group {worst[0].full} {worst[1]:.4f} um")
    else:
        lines.append("worst group none (no matched group of two or more units is drawn)")

    # dummy rings of MiM arrays
    for array in arrays:
        check_dummy_ring(array, geometry.dbu, lines, problems)

    # rings
    for ring in rings:
        check_ring(ring, geometry, devices, lines, problems)

    loose = sum(1 for device in devices if not device.groups)
    if loose:
        lines.append(f"{loose} devices belong to no group")


def main(argv):
    parser = Parser(prog="layout.py", add_help=False)
    parser.add_argument("cell")
    parser.add_argument("--gds", required=True, type=Path)
    parser.add_argument("--describe", required=True, type=Path)

    problems = []
    lines = []
    cell = argv[0] if argv and not argv[0].startswith("-") else "?"
    try:
        args = parser.parse_args(argv)
        cell = args.cell
        if db is None:
            problems.append(f"cannot import klayout.db ({IMPORT_ERROR})")
        else:
            run(args.cell, args.gds, args.describe, problems, lines)
    except ArgumentFailure as error:
        problems.append(f"usage: layout.py CELL --gds GDS --describe JSON ({error})")
    except Exception as error:
        traceback.print_exc()
        problems.append(f"internal error ({type(error).__name__}: {first_line(error)})")

    for line in lines:
        print(f"layout: {cell} {line}")
    for problem in problems:
        print(f"layout: {cell} FAIL {problem}")
    if problems:
        noun = "problem" if len(problems) == 1 else "problems"
        print(f"layout: {cell} FAIL ({len(problems)} {noun})")
        return 1
    print(f"layout: {cell} pass")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
