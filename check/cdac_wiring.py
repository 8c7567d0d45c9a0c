#!/usr/bin/env python3
# ------------------------------------------------------------------
# cdac_wiring.py  CDAC weight errors from extracted wiring capacitance
# ------------------------------------------------------------------
import argparse
import math
import re

from hand import (NUMBER, Failure, models_folder, positive_float, print_columns, read_parameter,
                  read_text, run)
from pair_hand import subcircuit

MODEL        = "sky130_fd_pr__cap_mim_m3_1"
MODEL_FILE   = "models_capacitors.spice"
NOMINAL_FILE = "parameters_cap_nom.spice"

TOPS   = ("TOPP", "TOPN")
HALVES = [f"{weight}{half}" for weight in (64, 32, 16, 8, 4, 2) for half in "AB"]
GROUPS = [f"{side}{name}" for side in "PN" for name in HALVES]
NETS   = [f"{side}{name}" for side in "PN" for name in HALVES + ["1", "T", "H"]]

# The LSB of a side is taken from the nets that set the code transitions,
# as the weights bench takes it. The termination and the half unit never
# move during the decisions, so they are measured against that LSB only.
REFERENCE = GROUPS + ["P1", "N1"]

SCALE    = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
QUANTITY = re.compile(rf"(?P<number>{NUMBER})(?P<scale>meg|[tgkmunpfa])?", re.IGNORECASE)

# The check computes the model's own capacitance, so the model must still
# have this form.
FORMULA = ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*")


# ------------------------------------------------------------------ netlist
def quantity(text, what):
    match = QUANTITY.fullmatch(text)
    if not match:
        raise Failure(f"{what} is not a number: {text!r}")
    value = float(match["number"]) * SCALE.get((match["scale"] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise Failure(f"{what} is not finite: {text!r}")
    return value


def subcircuits(text):
    """Name and ports of every subcircuit in a netlist."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            found.append((words[1].lower(), [word.lower() for word in words[2:]
                                             if "=" not in word]))
    return found


class Device:
    def __init__(self, name, top, bottom, width, length, count, where):
        self.name   = name
        self.top    = top
        self.bottom = bottom
        self.width  = width
        self.length = length
        self.count  = count
        self.where  = where


class Netlist:
    """MiM devices, wiring capacitance and kept lines of one flat cell."""

    def __init__(self, path, cell=None, model=MODEL):
        text  = read_text(path, "netlist")
        cells = subcircuits(text)
        if cell is None:
            if len(cells) != 1:
                raise Failure(f"netlist {path} holds {len(cells)} subcircuits, not one, "
                              f"so the cell must be named")
            cell = cells[0][0]
        cell  = cell.lower()
        ports = [found for name, found in cells if name == cell]

        self.path      = path
        self.cell      = cell
        self.model     = model.lower()
        self.nets      = set(ports[0] if ports else [])
        self.devices   = []
        self.wiring    = {}
        self.resistors = []
        self.kept      = []
        self.dropped   = 0
        for segments in subcircuit(path, cell):
            self.read_line(segments)

    def read_line(self, segments):
        line  = " ".join(part for _, part in segments)
        line  = re.sub(r"\s*=\s*", "=", line)
        words = line.split()
        where = f"{self.path}:{segments[0][0]}"
        kind  = words[0][0]

        if kind == "x":
            self.read_instance(words, where, line)
        elif kind == "c":
            if len(words) != 4 or "=" in line:
                raise Failure(f"capacitor at {where} is not 'name net net value': {line!r}")
            value = quantity(words[3], f"capacitor {words[0]} at {where}")
            if value < 0:
                raise Failure(f"capacitor {words[0]} at {where} is negative: {words[3]}")
            pair = frozenset(words[1:3])
            self.wiring[pair] = self.wiring.get(pair, 0.0) + value
            self.nets.update(words[1:3])
            self.kept.append(line)
        elif kind == "r":
            if len(words) != 4:
                raise Failure(f"resistor at {where} is not 'name net net value': {line!r}")
            self.resistors.append((words[0], set(words[1:3]), where))
            self.nets.update(words[1:3])
            self.kept.append(line)
        else:
            raise Failure(f"line at {where} is not a device, capacitor or resistor: {line!r}")

    def read_instance(self, words, where, line):
        positional = [word for word in words if "=" not in word]
        parameters = [word.split("=", 1) for word in words if "=" in word]
        if len(positional) < 3 or words[:len(positional)] != positional:
            raise Failure(f"instance at {where} is not 'name nets model parameters': {line!r}")
        name, nodes, model = positional[0], positional[1:-1], positional[-1]

        # drivers and other transistors
        if "fet" in model:
            self.nets.update(nodes)
            self.dropped += 1
            return
        if model != self.model:
            raise Failure(f"instance {name} at {where} is a {model}, neither {self.model} nor a MOS")

        # MiM unit
        if len(nodes) != 2:
            raise Failure(f"MiM device {name} at {where} has {len(nodes)} nets, not top and bottom")
        values = {}
        for key, text in parameters:
            key = key.lower()
            if key not in ("w", "l", "m", "mult"):
                raise Failure(f"MiM device {name} at {where} has an unknown parameter {key}={text}")
            values[key] = quantity(text, f"{key} of MiM device {name} at {where}")
        for key in ("w", "l"):
            if key not in values:
                raise Failure(f"MiM device {name} at {where} has no {key}")
        count = values.get("m", 1.0)
        if count <= 0:
            raise Failure(f"MiM device {name} at {where} has m={count:g}")
        self.devices.append(Device(name, nodes[0], nodes[1], values["w"], values["l"], count, where))
        self.nets.update(nodes)
        self.kept.append(line)

    def capacitance(self, first, second):
        return self.wiring.get(frozenset((first, second)), 0.0)


# ------------------------------------------------------------------ model
class Model:
    def __init__(self, folder):
        folder = models_folder(folder)
        text   = read_text(folder / MODEL_FILE, "model file")
        body   = re.search(rf"^\.subckt\s+{MODEL}\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise Failure(f"{MODEL} not found in {folder / MODEL_FILE}")
        packed = re.sub(r"^\s*\+|\s", "", body.group(1), flags=re.M).lower()
        for part in FORMULA:
            if part not in packed:
                raise Failure(f"{MODEL} in {folder / MODEL_FILE} no longer computes {part!r}")

        self.area_capacitance = read_parameter(folder, NOMINAL_FILE, "sw_cap_mim_ca")
        self.shrink           = read_parameter(folder, NOMINAL_FILE, "sw_cap_mim_dw")
        if self.area_capacitance <= 0:
            raise Failure(f"sw_cap_mim_ca is not positive: {self.area_capacitance:g}")

    # w and l in um, as the model takes them
    def capacitance(self, width, length, what):
        width  = width + self.shrink * 1e6
        length = length + self.shrink * 1e6
        if width <= 0 or length <= 0:
            raise Failure(f"{what} is {width:g} x {length:g} um after sw_cap_mim_dw")
        return self.area_capacitance * width * length


# ------------------------------------------------------------------ weights
class Net:
    def __init__(self, name, top, device, own, foreign, ideal):
        self.name    = name
        self.top     = top
        self.device  = device
        self.own     = own
        self.foreign = foreign
        self.ideal   = ideal
        self.total   = device + own - foreign
        self.weight  = None
        self.error   = None


class Side:
    def __init__(self, top, nets, reference):
        self.top       = top
        self.nets      = nets
        self.ideal     = sum(net.ideal for net in nets)
        self.reference = [net for net in nets if net.name in reference]
        if not self.reference:
            raise Failure(f"no reference net has its MiM devices on {top.upper()}")
        self.reference_ideal = sum(net.ideal for net in self.reference)
        self.lsb = sum(net.total for net in self.reference) / self.reference_ideal
        for net in nets:
            net.weight = net.total / self.lsb
            net.error  = net.weight - net.ideal


def analyse(netlist, model, tops, names, unit, reference=None):
    """Each listed net's weight on its own top plate, side by side."""
    tops      = [top.lower() for top in tops]
    names     = [name.lower() for name in names]
    reference = set(names if reference is None else [name.lower() for name in reference])
    if tops[0] == tops[1]:
        raise Failure(f"both top plates are {tops[0].upper()}")
    if len(set(names)) != len(names):
        raise Failure("the net list names a net twice")
    for top in tops:
        if top not in netlist.nets:
            raise Failure(f"top plate {top.upper()} appears nowhere in {netlist.path}")
        if top in names:
            raise Failure(f"top plate {top.upper()} is also in the net list")
    unit_capacitance = model.capacitance(*unit, "the unit")

    # devices of each listed net
    for label, nodes, where in netlist.resistors:
        touched = sorted(nodes & set(names + tops))
        if touched:
            raise Failure(f"resistor {label} at {where} touches {touched[0].upper()}, "
                          f"so the netlist is not capacitance only")
    for device in netlist.devices:
        if device.top in names:
            raise Failure(f"net {device.top.upper()} is the top plate of MiM device {device.name} "
                          f"at {device.where}")
        if device.top in tops and device.bottom not in names:
            raise Failure(f"MiM device {device.name} at {device.where} joins {device.top.upper()} "
                          f"to {device.bottom.upper()}, which is not in the net list")
    nets = []
    for name in names:
        devices = [device for device in netlist.devices if device.bottom == name]
        if not devices:
            raise Failure(f"net {name.upper()} has no MiM device")
        on = sorted({device.top for device in devices})
        if len(on) > 1:
            listing = " and ".join(top.upper() for top in on)
            raise Failure(f"net {name.upper()} has MiM devices on {listing}")
        if on[0] not in tops:
            raise Failure(f"net {name.upper()} has its MiM devices on {on[0].upper()}, "
                          f"not on {' or '.join(top.upper() for top in tops)}")
        top    = on[0]
        other  = tops[1 - tops.index(top)]
        device = sum(model.capacitance(item.width, item.length, f"MiM device {item.name}")
                     * item.count for item in devices)
        nets.append(Net(name, top, device, netlist.capacitance(name, top),
                        netlist.capacitance(name, other), device / unit_capacitance))

    # one side per top plate
    sides = []
    for top in tops:
        members = [net for net in nets if net.top == top]
        if not members:
            raise Failure(f"no net of the list has its MiM devices on {top.upper()}")
        sides.append(Side(top, members, reference))
    return unit_capacitance, sides


def worst(sides, groups):
    found = [net for side in sides for net in side.nets if net.name in groups]
    return max(found, key=lambda net: abs(net.error))


def inl_peak(side, groups):
    return sum(abs(net.error) for net in side.nets if net.name in groups)


# ------------------------------------------------------------------ report
def figure(name, value):
    print(f"{name} = {round(value, 9) + 0.0:.6g}")


def print_report(model, unit_capacitance, sides, groups):
    print(f"sw_cap_mim_ca {model.area_capacitance:.6g} F/um2, sw_cap_mim_dw {model.shrink:.6g} m, "
          f"unit {unit_capacitance * 1e15:.4f} fF")

    rows = [("net", "top", "ideal", "device fF", "own top fF", "other top fF", "error LSB")]
    for side in sides:
        for net in side.nets:
            mark = "" if net.name in groups else " *"
            rows.append((net.name.upper() + mark, net.top.upper(), f"{net.ideal:.4f}",
                         f"{net.device * 1e15:.4f}", f"{net.own * 1e15:.4f}",
                         f"{net.foreign * 1e15:.4f}", f"{net.error:+.5f}"))
    print_columns(rows)
    print("* not a half group")
    for side in sides:
        outside = " ".join(net.name.upper() for net in side.nets if net not in side.reference)
        note    = f" ({outside} outside)" if outside else ""
        print(f"{side.top.upper()} side: {len(side.nets)} nets, {side.ideal:g} units, "
              f"LSB {side.lsb * 1e15:.4f} fF from {len(side.reference)} nets of "
              f"{side.reference_ideal:g} units{note}")

    largest = worst(sides, groups)
    print(f"worst half group {largest.name.upper()}: {largest.error:+.6f} LSB")
    figure("weight_error_lsb", abs(largest.error))
    figure("weight_error_signed_lsb", largest.error)
    for side in sides:
        figure(f"inl_peak_{side.top}_lsb", inl_peak(side, groups))
    figure("inl_peak_lsb", max(inl_peak(side, groups) for side in sides))
    return largest


# ------------------------------------------------------------------ main
def arguments(parser):
    parser.add_argument("--netlist", required=True, help="flat netlist extracted with capacitance only")
    parser.add_argument("--models", required=True, help="continuous model folder")
    parser.add_argument("--cell", help="subcircuit, when the netlist holds more than one")
    parser.add_argument("--tops", nargs=2, default=list(TOPS), metavar=("TOP", "TOP"))
    parser.add_argument("--nets", nargs="+", default=NETS, help="bottom-plate nets of both sides")
    parser.add_argument("--groups", nargs="+", default=GROUPS, help="half groups among the nets")
    parser.add_argument("--reference", nargs="+", default=REFERENCE,
                        help="nets whose sum sets each side's LSB")
    parser.add_argument("--unit", nargs=2, type=positive_float, default=[3.0, 3.0],
                        metavar=("W", "L"))


def load(args):
    listed    = {net.lower() for net in args.nets}
    groups    = [group.lower() for group in args.groups]
    reference = [net.lower() for net in args.reference]
    unknown = [group.upper() for group in groups if group not in listed]
    if unknown:
        raise Failure(f"half groups {' '.join(unknown)} are not in the net list")
    unknown = [net.upper() for net in reference if net not in listed]
    if unknown:
        raise Failure(f"reference nets {' '.join(unknown)} are not in the net list")
    netlist = Netlist(args.netlist, args.cell)
    model   = Model(args.models)
    unit_capacitance, sides = analyse(netlist, model, args.tops, args.nets, args.unit, reference)
    return netlist, model, unit_capacitance, sides, groups


def main(argv):
    parser = argparse.ArgumentParser(prog="cdac_wiring.py")
    arguments(parser)
    parser.add_argument("--limit", type=positive_float, help="largest half-group error in LSB")
    args = parser.parse_args(argv)

    netlist, model, unit_capacitance, sides, groups = load(args)
    largest = print_report(model, unit_capacitance, sides, groups)

    if args.limit is not None and abs(largest.error) > args.limit:
        raise Failure(f"half group {largest.name.upper()} is {largest.error:+.6f} LSB off, "
                      f"beyond {args.limit:g} LSB")
    print("cdac_wiring: pass")
    return 0


if __name__ == "__main__":
    run("cdac_wiring", main)
