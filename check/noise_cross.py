#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_cross.py  noise bench against known noise and .noise
# ------------------------------------------------------------------
import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from hand import (Failure, check_window, models_folder, positive_int, print_table, read_text, run,
                  window_row)
from pair_hand import subcircuit

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import probit                                         # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

KNOWN_NOISE     = 500e-6
KNOWN_TOLERANCE = 0.10
SCALE_TOLERANCE = 0.05
SPLIT_TOLERANCE = 0.02
SPLIT_FLOOR     = 0.01
GAMMA_LOW       = 0.5
GAMMA_HIGH      = 3.0

CORNER = {"process": "tt", "temp": 27, "vdd": 1.8}

# device, drain net, source net, freeze point of its density
DEVICES = {
    "xa":  ("dp", "t",   "freeze_in"),
    "xb":  ("dn", "t",   "freeze_in"),
    "xt":  ("t",  "vss", "freeze_in"),
    "xna": ("xp", "dp",  "freeze_latch"),
    "xnb": ("xn", "dn",  "freeze_latch"),
    "xpa": ("xp", "vdd", "freeze_latch"),
    "xpb": ("xn", "vdd", "freeze_latch"),
}
NETS = ("dp", "dn", "xp", "xn", "t")

ERROR  = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|^Undefined parameter|Unable to open", re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(r"^(?P<name>[a-z_]\w*)\s*=\s*(?P<value>\S+)", re.I)
OWN    = re.compile(rf"^onoise\.m\.xdut\.(?P<device>\w+)\.\w+\s*=\s*(?P<value>{NUMBER})$", re.I)


# ------------------------------------------------------------------ netlist
def read_devices(path, cell):
    """Model of each noise device, after checking its drain and source nets."""
    found = {}
    for segments in subcircuit(Path(path), cell):
        words = " ".join(part for _, part in segments).split()
        number = segments[0][0]
        if words[0] not in DEVICES:
            continue
        if len(words) < 6:
            raise Failure(f"{path}:{number} is not a device line")
        drain, source = DEVICES[words[0]][:2]
        if (words[1], words[3]) != (drain, source):
            raise Failure(f"{path}:{number}: {words[0]} runs from {words[1]} to {words[3]}, "
                          f"the bench expects {drain} to {source}")
        if words[0] in found:
            raise Failure(f"{path}:{number}: {words[0]} given twice")
        found[words[0]] = words[5]
    for device in DEVICES:
        if device not in found:
            raise Failure(f"cell {cell} in {path} has no device {device}")
    return found


# ------------------------------------------------------------------ decks
def header(models):
    combined = models.parent
    process = CORNER["process"]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", "parameters_res_nom", "parameters_cap_nom", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"):
        lines.append(f".include {models / (name + '.spice')}")
    lines += [f".include {combined / 'corners' / (process + '.spice')}",
              f".include {combined / 'corners' / process / 'specialized_cells.spice'}",
              f".include {combined / 'rescap' / 'res_typical__cap_typical.spice'}",
              f".include {combined / 'rescap' / 'res_typical__cap_typical__lin.spice'}",
              ".option seed=1", f".temp {CORNER['temp']}", f".param vdd={CORNER['vdd']}"]
    for line in lines:
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            raise Failure(f"model file {line.split()[1]} missing")
    return lines


def bench_body(path):
    text = read_text(path, "deck")
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise Failure(f"deck {path} does not end with .end")
    if ".control" not in text:
        raise Failure(f"deck {path} has no control block")
    return lines[:-1]


def bench_deck(models, netlist, deck, overrides):
    return "\n".join([f"* noise bench for noise_cross.py at {CORNER['process']}", *header(models),
                      f".include {netlist}", *bench_body(deck), f".param {overrides}", ".end"]) + "\n"


# The integrator's variance is S t / (2 C^2) for one-sided density S
def scale_deck(samples, density, step, span, capacitance):
    return "\n".join([
        "* trnoise scale for noise_cross.py",
        ".option num_threads=1",
        f"Inoise 0 c dc 0 trnoise({math.sqrt(density / (2 * step)):.9g} {step:.6g} 0 0)",
        f"Cint c 0 {capacitance:.6g}",
        "Rleak c 0 1e15",
        ".control",
        "let sample = 0",
        "let sum = 0",
        "let squares = 0",
        f"while sample < {samples}",
        f"  tran {step:.6g} {span:.6g} uic",
        "  let last = length(time) - 1",
        "  let sum = sum + v(c)[last]",
        "  let squares = squares + v(c)[last]^2",
        "  destroy all",
        "  let sample = sample + 1",
        "end",
        "let scale_rms = sqrt(squares / sample - (sum / sample)^2)",
        "print scale_rms",
        ".endc",
        ".end"]) + "\n"


def split_deck(models, netlist, cell, models_of, held):
    """Freeze points held as in the bench, with ngspice's own noise of each device."""
    lines = [f"* device noise for noise_cross.py at {CORNER['process']}", *header(models),
             f".include {netlist}", ".option num_threads=1",
             f"Xdut vdd 0 inp inn clk outp outn valid {cell}",
             "Vdd vdd 0 {vdd}", "Vclk clk 0 {vdd}", "Vid id 0 dc 0 ac 1",
             "Ep inp cm id 0 0.5", "En inn cm id 0 -0.5", "Vcm cm 0 {vdd/2}"]
    for net in NETS:
        lines += [f"R{net} xdut.{net} h{net} 1 noisy=0", f"Vh{net} h{net} 0 {{h{net}}}"]
    lines.append(".param " + " ".join(f"h{net}=0" for net in NETS))
    lines.append(".control")
    for point in ("freeze_in", "freeze_latch"):
        for net in NETS:
            lines.append(f"alterparam h{net} = {held[point][net]!r}")
        lines.append("reset")
        devices = [device for device, entry in DEVICES.items() if entry[2] == point]
        for device in devices:
            drain = DEVICES[device][0]
            vector = f"onoise.m.xdut.{device}.m{models_of[device]}"
            lines += [f"noise v(xdut.{drain}) vid lin 1 1g 1g 1", f"print {vector}"]
        if point == "freeze_in":
            lines += ["op", f"let gm_xa = @m.xdut.xa.m{models_of['xa']}[gm]", "print gm_xa"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, folder, name):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise Failure("ngspice not found")
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", deck.name], capture_output=True, text=True, cwd=folder)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    found = ERROR.search(output)
    if result.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit {result.returncode}"
        raise Failure(f"ngspice failed on the {name} deck ({reason}); see {Path(folder) / (name + '.log')}")
    return output


# ------------------------------------------------------------------ logs
def read_values(text):
    """Every 'name = value' line of a log, as lists by name; nan where the value is no number."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            value = float(match["value"]) if re.fullmatch(NUMBER, match["value"]) else math.nan
            values.setdefault(match["name"].lower(), []).append(value)
    return values


def single(values, name, what):
    found = values.get(name, [])
    if len(found) != 1:
        raise Failure(f"{what} gives {name} {len(found)} times, not once")
    if not math.isfinite(found[0]):
        raise Failure(f"{what} gives {name} = {found[0]!r}")
    return found[0]


def read_bench(text, what):
    """Estimate, densities in A^2/Hz and held net voltages that the bench printed."""
    values = read_values(text)
    estimate = single(values, "estimate_uv", what) * 1e-6
    if estimate <= 0:
        raise Failure(f"{what} gives a .noise estimate of {estimate!r}")
    densities = {device: (single(values, f"noise_{device}_pa", what) * 1e-12) ** 2 for device in DEVICES}
    held = values.get("held_v", [])
    if len(held) != 2 * len(NETS):
        raise Failure(f"{what} holds {len(held)} held voltages, not {2 * len(NETS)}")
    points = {"freeze_in": dict(zip(NETS, held[:len(NETS)])),
              "freeze_latch": dict(zip(NETS, held[len(NETS):]))}
    return estimate, densities, points


def read_split(text, what):
    """ngspice's own noise of each device, in A^2/Hz through the 1 ohm resistors, and gm of xa."""
    values = read_values(text)
    found = {}
    for line in text.splitlines():
        match = OWN.match(line.strip())
        if match:
            found.setdefault(match["device"].lower(), []).append(float(match["value"]) ** 2)
    densities = {}
    for device in DEVICES:
        if len(found.get(device, [])) != 1:
            raise Failure(f"{what} gives the noise of {device} {len(found.get(device, []))} times, not once")
        densities[device] = found[device][0]
    gm = single(values, "gm_xa", what)
    if gm <= 0:
        raise Failure(f"{what} gives gm of xa = {gm!r}")
    return densities, gm


def fit_log(path):
    try:
        _, sigma, error = probit.fit(probit.read_points(path))
    except probit.Failure as failure:
        raise Failure(f"probit of {Path(path).name}: {failure}")
    return sigma, error


# ------------------------------------------------------------------ verdicts
def known_ratio(sigma):
    ratio = sigma / KNOWN_NOISE
    if abs(ratio - 1) > KNOWN_TOLERANCE:
        raise Failure(f"known input: probit {1e6 * sigma:.4g} uV against {1e6 * KNOWN_NOISE:.4g} uV, "
                      f"outside {100 * KNOWN_TOLERANCE:g} %")
    return ratio


def scale_ratio(measured, expected):
    ratio = measured / expected
    if abs(ratio - 1) > SCALE_TOLERANCE:
        raise Failure(f"trnoise scale: {measured:.4g} V rms against {expected:.4g} V, "
                      f"outside {100 * SCALE_TOLERANCE:g} %")
    return ratio


# A device's density from the net currents may differ from ngspice's own
# by 2 % of itself and 1 % of the input device's: the small latch PMOS
# densities also carry what other devices on XP and XN add.
def split_check(device, node, own, reference):
    allowed = SPLIT_TOLERANCE * own + SPLIT_FLOOR * reference
    if abs(node - own) > allowed:
        raise Failure(f"{device}: {node:.4g} A^2/Hz from the nets, {own:.4g} from ngspice's device noise, "
                      f"more than {allowed:.3g} apart")


def device_ratio(sigma, estimate):
    try:
        check_window(sigma / estimate)
    except Failure as failure:
        raise Failure(f"device noise against .noise: {failure}")
    return sigma / estimate


def gamma(density, gm, temperature):
    value = density / (4 * BOLTZMANN * (temperature + KELVIN) * gm)
    if not GAMMA_LOW <= value <= GAMMA_HIGH:
        raise Failure(f"gamma of xa is {value:.4g}, outside {GAMMA_LOW:g} to {GAMMA_HIGH:g}")
    return value


# ------------------------------------------------------------------ main
def main(argv):
    parser = argparse.ArgumentParser(prog="noise_cross.py")
    parser.add_argument("--models", required=True, help="the kit's combined/continuous folder")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", default="heida_cmp")
    parser.add_argument("--deck", default="benches/noise.sp")
    parser.add_argument("--known-decisions", type=positive_int, default=300,
                        help="decisions at each main-stage input with the known input noise")
    parser.add_argument("--device-decisions", type=positive_int, default=160,
                        help="decisions at each main-stage input with device noise")
    parser.add_argument("--samples", type=positive_int, default=4000, help="integrator runs of the scale check")
    parser.add_argument("--keep", help="folder for the decks and logs")
    args = parser.parse_args(argv)

    models = models_folder(args.models)
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        raise Failure(f"netlist {args.netlist} missing")
    models_of = read_devices(netlist, args.cell)
    # The device sources are silent in the known case, so their sample
    # time can be half the integration, which keeps the steps coarse.
    known = bench_deck(models, netlist, args.deck,
                       f"devnoise=0 innoise={KNOWN_NOISE:g} resolution=2 decisions={args.known_decisions}")
    device = bench_deck(models, netlist, args.deck, f"decisions={args.device_decisions}")

    # scale: 1e-22 A^2/Hz into 1 pF over 1 ns
    density, step, span, capacitance = 1e-22, 10e-12, 1e-9, 1e-12
    expected_scale = math.sqrt(density * span / 2) / capacitance

    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(args.keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        scale_text = simulate(scale_deck(args.samples, density, step, span, capacitance), folder, "scale")
        with ThreadPoolExecutor(max_workers=2) as pool:
            known_run = pool.submit(simulate, known, folder, "known")
            device_run = pool.submit(simulate, device, folder, "device")
            known_run.result()
            device_text = device_run.result()
        scale = single(read_values(scale_text), "scale_rms", "the scale log")
        known_sigma, known_error = fit_log(folder / "known.log")
        device_sigma, device_error = fit_log(folder / "device.log")
        estimate, densities, held = read_bench(device_text, "the device log")
        split_text = simulate(split_deck(models, netlist, args.cell, models_of, held), folder, "split")
        own, gm = read_split(split_text, "the split log")

    table = [
        ("trnoise scale", f"{scale:.4g}", "V", f"expected {expected_scale:.4g}, {args.samples} runs"),
        ("known input", f"{1e6 * known_sigma:.4g}", "uV",
         f"+-{1e6 * known_error:.2g} uV, input draw {1e6 * KNOWN_NOISE:g} uV rms, {args.known_decisions} decisions a main input"),
        ("device noise", f"{1e6 * device_sigma:.4g}", "uV",
         f"+-{1e6 * device_error:.2g} uV, {args.device_decisions} decisions a main input"),
        (".noise estimate", f"{1e6 * estimate:.4g}", "uV", "boxcar of the integration time"),
        window_row(device_sigma / estimate),
    ]
    for name in DEVICES:
        table.append((f"{name} density", f"{densities[name]:.4g}", "A^2/Hz",
                      f"ngspice's device noise {own[name]:.4g}"))
    ratio = own["xa"] / (4 * BOLTZMANN * (CORNER["temp"] + KELVIN) * gm)
    table.append(("xa gamma", f"{ratio:.4g}", "-", f"density over 4kT gm, gm {1e3 * gm:.4g} mS"))
    print_table(table)

    scale_ratio(scale, expected_scale)
    known_ratio(known_sigma)
    for name in DEVICES:
        split_check(name, densities[name], own[name], own["xa"])
    gamma(own["xa"], gm, CORNER["temp"])
    device_ratio(device_sigma, estimate)
    print("noise_cross: pass")
    return 0


if __name__ == "__main__":
    run("noise_cross", main)
