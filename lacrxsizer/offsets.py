import argparse
import json
import math
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from lacrxsizer import ngspice
from lacrxsizer.files import write_atomic
from lacrxsizer.kits import KitError, kit, pdk_root

PREFIX = "xrx_frontend_"  # nets of the front end in the flat netlist
SHIFT = 2e-3  # threshold-voltage step, V
STEP = 0.01  # relative step of a resistor section
SWEEP = ("iph", 0.0, 25e-6, 25e-9)
TEMP = 27
TOLERANCE = 1e-6  # um, on w and l

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
POLY = "sky130_fd_pr__res_high_po"
NUMBER = r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


class OffsetError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise OffsetError(message)


# KIT CONSTANTS

@dataclass(frozen=True)
class Mismatch:
    nfet: float  # V um
    pfet: float  # V um
    nfet_scale: tuple  # the nine numbers of the nfet delvto scale
    body: float  # relative, um
    head: float  # relative, um^0.5
    widths: dict  # drawn width of each high-resistance poly model

    def vth(self, model, w, l):
        if model == NFET:
            a, b, c, d, e, f, g, h, i = self.nfet_scale
            scale = (a * b / l + c) * (d * e / w + f) * (g * h / (w * l) + i)
            return self.nfet * scale / math.sqrt(w * l)
        if model == PFET:
            return self.pfet / math.sqrt(w * l)
        raise OffsetError(f"no threshold mismatch model for {model}")

    def resistor(self, model, l):
        if model not in self.widths:
            raise OffsetError(f"no resistor mismatch model for {model}")
        w = self.widths[model]
        return self.body / math.sqrt(w * l), self.head / math.sqrt(w)


def read_kit_file(path):
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {path}: {error}") from None


def statements(text):
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, path, name):
    found = None
    for line in statements(text):
        words = line.split()
        if found is None and words[:2] == [".subckt", name]:
            found = [line]
        elif found is not None:
            found.append(line)
            if words[0] == ".ends":
                return found
    raise KitError(f"{path}: no complete .subckt {name}")


def assignment(lines, name, path, where):
    # every assignment of NAME in the given statements, with blanks removed
    pattern = re.compile(rf"(?:^|\s){name}\s*=\s*(\{{.*?\}}|\S+)")
    values = [re.sub(r"\s+", "", match[1]) for line in lines for match in pattern.finditer(line)]
    if len(values) != 1:
        raise KitError(f"{path}: expected one {name} in {where}, found {len(values)}")
    return values[0]


def expect(value, pattern, path, where):
    match = re.fullmatch(pattern, value)
    if not match:
        raise KitError(f"{path}: {where} reads {value}, which is not the expected form {pattern}")
    return match


def global_constant(text, path, name):
    found = re.findall(rf"^\+?\s*{name}\s*=\s*{NUMBER}\s*(?:;.*)?$", text, re.M)
    if len(found) != 1:
        raise KitError(f"{path}: expected one numeric {name}, found {len(found)}")
    return float(found[0])


def mismatch(pdk):
    combined = pdk / "libs.tech" / "combined"
    paths = {name: combined / "continuous" / f"{name}.spice"
             for name in ("models_global", "models_fet", "models_resistors")}
    paths["wrappers"] = combined / "rescap" / "sky130_fd_pr__model__res.model.spice"
    texts = {name: read_kit_file(path) for name, path in paths.items()}
    draw = r"\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1\.0,1\)"

    # global constants
    constants = {name: global_constant(texts["models_global"], paths["models_global"], name)
                 for name in (f"sw_mm_vth0_{NFET}", f"sw_mm_vth0_{PFET}", "sw_mm_sky130_fd_pr__res_high_po",
                              "sw_mm_sky130_fd_pr__res_generic_po_head")}

    # nfet, the whole swx_vth scaled
    path = paths["models_fet"]
    block = subcircuit(texts["models_fet"], path, NFET)
    where = f".subckt {NFET}"
    expect(assignment(block, "swx_vth", path, where),
           rf"\{{sw_vth0_{NFET}\+sw_mm_vth0_{NFET}{draw}/sqrt\(l\*w\*mult\)\+sw_vth0_{NFET}_mc\}}", path,
           f"swx_vth of {where}")
    factor = rf"\({NUMBER}\*{NUMBER}/(?:{{}})\+{NUMBER}\)"
    scale = expect(assignment(block, "delvto", path, where),
                   r"\{swx_vth\*" + r"\*".join(factor.format(x) for x in ("l", "w", r"\(w\*l\)")) + r"\}",
                   path, f"delvto of {where}")

    # pfet, mismatch added outside the scale
    block = subcircuit(texts["models_fet"], path, PFET)
    where = f".subckt {PFET}"
    expect(assignment(block, "delvto", path, where),
           rf"\{{\(sw_vth0_{PFET}\+sw_vth0_{PFET}_mc\)(?:\*\((?:[^()]|\([^()]*\))*\))*"
           rf"\+sw_mm_vth0_{PFET}{draw}/sqrt\(l\*w\*mult\)\}}", path, f"delvto of {where}")

    # poly body and head
    path = paths["models_resistors"]
    block = subcircuit(texts["models_resistors"], path, POLY)
    where = f".subckt {POLY}"
    for element, model in (("rbody", "rbody_model"), ("rhead", "rhead_model")):
        if not any(line.split()[0] == element and line.split()[3:4] == [model] for line in block):
            raise KitError(f"{path}: {where} has no element {element} of model {model}")
    cards = {}
    for line in block:
        words = line.split()
        if words[0] == ".model":
            cards[words[1]] = [line]
    expect(assignment(cards.get("rbody_model", []), "rsh", path, f"rbody_model of {where}"),
           rf"\{{sw_{POLY}_rs\*\(1\+sw_mm_{POLY}{draw}/sqrt\(w\*l\*mult\)\)\}}", path,
           f"rsh of rbody_model in {where}")
    expect(assignment(cards.get("rhead_model", []), "rsh", path, f"rhead_model of {where}"),
           rf"\{{rhead_ps\*sw_poly_head_res\*\(1\+sw_mm_sky130_fd_pr__res_generic_po_head{draw}"
           rf"/sqrt\(w\*mult\)\)\}}", path, f"rsh of rhead_model in {where}")

    # wrappers with a fixed width
    path = paths["wrappers"]
    widths = {}
    for match in re.finditer(rf"^\.subckt\s+({POLY}_\w+)\s+r0\s+r1\s+sub\b.*\n\s*x0\s+r0\s+r1\s+sub\s+{POLY}\s+"
                             rf"l=l\s+w={NUMBER}\s+mult=mult\s*$", texts["wrappers"], re.M):
        widths[match[1]] = float(match[2])
    if not widths:
        raise KitError(f"{path}: no {POLY} wrapper of the form '.subckt NAME r0 r1 sub' with "
                       f"'x0 r0 r1 sub {POLY} l=l w=W mult=mult'")

    return Mismatch(nfet=constants[f"sw_mm_vth0_{NFET}"], pfet=constants[f"sw_mm_vth0_{PFET}"],
                    nfet_scale=tuple(float(x) for x in scale.groups()),
                    body=constants[f"sw_mm_{POLY}"], head=constants["sw_mm_sky130_fd_pr__res_generic_po_head"],
                    widths=widths)


# NETLIST AND SIZES

@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    nets: tuple
    parameters: dict


def read_netlist(path, cell):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise OffsetError(f"netlist {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise OffsetError(f"cannot read netlist {path}: {error}") from None

    # continuation lines join their statement
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise OffsetError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
        else:
            lines.append((number, stripped))

    inside, ended, instances = False, False, []
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside:
                raise OffsetError(f"{path}:{number}: nested .subckt")
            inside = len(words) > 1 and words[1] == cell
            if inside and ended:
                raise OffsetError(f"{path}:{number}: .subckt {cell} is defined twice")
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] == "c":
            continue  # wiring capacitance
        if keyword[0] != "x":
            raise OffsetError(f"{path}:{number}: unexpected element {words[0]} in {cell}")
        instances.append(instance(words, path, number))
    if not ended:
        raise OffsetError(f"{path}: no complete .subckt {cell}")
    if not instances:
        raise OffsetError(f"{path}: .subckt {cell} has no device instances")
    names = [item.name for item in instances]
    if len(set(names)) != len(names):
        raise OffsetError(f"{path}: instance names repeat in {cell}")
    return instances


def instance(words, path, number):
    positional = [word for word in words if "=" not in word]
    if words[:len(positional)] != positional or len(positional) < 4:
        raise OffsetError(f"{path}:{number}: cannot read instance line '{' '.join(words)}'")
    parameters = {}
    for word in words[len(positional):]:
        key, _, value = word.partition("=")
        try:
            parameters[key.lower()] = float(value)
        except ValueError:
            raise OffsetError(f"{path}:{number}: {words[0]} parameter '{word}' is not a number") from None
    for key in ("m", "mult", "nf"):
        if parameters.get(key, 1) != 1:
            raise OffsetError(f"{path}:{number}: {words[0]} has {key}={parameters[key]:g}, but "
                              f"only one device per instance is handled")
    return Instance(words[0], positional[-1], tuple(positional[1:-1]), parameters)


def read_sizes(path):
    try:
        sizes = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise OffsetError(f"sizes file {path} not found") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise OffsetError(f"cannot read sizes file {path}: {error}") from None
    devices = sizes.get("devices") if isinstance(sizes, dict) else None
    if not isinstance(devices, dict) or not devices:
        raise OffsetError(f"{path}: no devices")
    for name, device in devices.items():
        if not isinstance(device, dict):
            raise OffsetError(f"{path}: device {name} is not an object")
        needed = ("model", "l", "nf") + (("w", "d", "g", "s") if "g" in device else ("p", "m"))
        missing = [key for key in needed if key not in device]
        if missing:
            raise OffsetError(f"{path}: device {name} lacks {', '.join(missing)}")
    return sizes


def net(name, prefix):
    return name[len(prefix):] if prefix and name.startswith(prefix) else name


def same(a, b):
    return abs(a - b) <= TOLERANCE


def matches(item, device, prefix):
    if item.model != device["model"] or not same(item.parameters.get("l", math.nan), device["l"]):
        return False
    nets = [net(name, prefix) for name in item.nets]
    if "g" in device:
        return (len(nets) == 4 and nets[1] == device["g"] and {nets[0], nets[2]} == {device["d"], device["s"]}
                and same(item.parameters.get("w", math.nan), device["w"]))
    return len(nets) == 3 and {nets[0], nets[1]} == {device["p"], device["m"]}


def describe(item):
    sizes = " ".join(f"{key}={item.parameters[key]:g}" for key in ("w", "l") if key in item.parameters)
    return f"{item.name} ({item.model} {' '.join(item.nets)} {sizes})"


def assign(instances, devices, prefix):
    fingers = {name: [] for name in devices}
    for item in instances:
        found = [name for name, device in devices.items() if matches(item, device, prefix)]
        if not found:
            raise OffsetError(f"instance {describe(item)} maps to no device")
        if len(found) > 1:
            raise OffsetError(f"instance {describe(item)} maps to {' and '.join(found)}")
        fingers[found[0]].append(item)
    for name, items in fingers.items():
        if len(items) != devices[name]["nf"]:
            raise OffsetError(f"device {name} has {devices[name]['nf']} fingers in the sizes "
                              f"and {len(items)} instances in the netlist")
    return fingers


# MISMATCH TERMS

@dataclass(frozen=True)
class Term:
    name: str
    device: str
    kind: str  # vth, body or head
    fingers: int
    w: float
    l: float
    sigma: float  # V for vth, relative for the resistor sections
    targets: tuple  # ngspice paths that the term alters


def mismatch_terms(fingers, devices, constants, top="x1"):
    found = []
    for name, items in fingers.items():
        device = devices[name]
        count = len(items)
        w, l = device.get("w", constants.widths.get(device["model"], math.nan)), device["l"]
        if "g" in device:
            sigma = constants.vth(device["model"], w, l) / math.sqrt(count)
            element = "m" + device["model"]
            targets = tuple(f"@m.{top}.{item.name}.{element}[delvto]".lower() for item in items)
            found.append(Term(name, name, "vth", count, w, l, sigma, targets))
            continue
        body, head = constants.resistor(device["model"], l)
        if not same(w, constants.widths[device["model"]]):
            raise OffsetError(f"device {name} is {w:g} um wide in the sizes, but {device['model']} "
                              f"is {constants.widths[device['model']]:g} um")
        for section, sigma in (("body", body), ("head", head)):
            targets = tuple(f"@r.{top}.{item.name}.x0.r{section}[resistance]".lower() for item in items)
            found.append(Term(f"{name} {section}", name, section, count, w, l, sigma / math.sqrt(count), targets))
    return found


# SIMULATION

def control(terms, sweep, probe, level):
    source, start, stop, step = sweep
    lines = [".control"]
    bases = {}
    for term in terms:
        for target in term.targets:
            bases[target] = f"base{len(bases)}"
            lines.append(f"let {bases[target]} = {target}")

    def measure(key):
        # old plots go first, so a failed sweep leaves nothing to measure
        return ["destroy all", f"dc {source} {start:.6g} {stop:.6g} {step:.6g}", f"let probe = {probe}",
                f"meas dc measure{key} when probe={level:.6g} cross=1", f"let split{key} = measure{key}",
                f"print split{key}"]

    lines += measure("nominal")
    for n, term in enumerate(terms):
        for sign, key in ((1, f"{n}up"), (-1, f"{n}down")):
            for target in term.targets:
                if term.kind == "vth":
                    lines.append(f"alter {target} = {bases[target]} {'+' if sign > 0 else '-'} {SHIFT:g}")
                else:
                    lines.append(f"alter {target} = {bases[target]} * {1 + sign * STEP:.6g}")
            lines += measure(key)
        lines += [f"alter {target} = {bases[target]}" for target in term.targets]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# The kit's own start-up file sets ngbehavior=hsa. It is left out here because the DC sweep then falls back to
# gmin stepping at most points near the threshold and runs five times longer, for thresholds within 2e-11 A.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"


def simulate(deck, work, minutes=60):
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "split.sp").write_text(deck)
    log = work / "split.out"
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(work.resolve()))
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", "split.sp"], cwd=work, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except FileNotFoundError:
        raise OffsetError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise OffsetError(f"ngspice ran longer than {minutes} minutes on {work / 'split.sp'} (log {log})") from None
    output = log.read_text(errors="replace")
    found = ngspice.errors(output)
    if done.returncode != 0 or found:
        shown = "; ".join(found[:5]) or f"exit status {done.returncode}"
        raise OffsetError(f"ngspice failed on {work / 'split.sp'}: {shown} (log {log})")
    return output


def thresholds(output, terms, where):
    found = {}
    for line in output.splitlines():
        if not line.startswith("split"):
            continue
        match = re.fullmatch(r"split(\w+) = (\S+)", line.strip())
        if not match or not is_number(match[2]):
            raise OffsetError(f"{where}: no threshold in '{line.strip()}'")
        if match[1] in found:
            raise OffsetError(f"{where}: threshold {match[1]} is printed twice")
        found[match[1]] = float(match[2])
    keys = ["nominal"] + [f"{n}{sign}" for n in range(len(terms)) for sign in ("up", "down")]
    missing = [key for key in keys if key not in found]
    if missing:
        raise OffsetError(f"{where}: no threshold for {', '.join(missing[:5])}")
    return found["nominal"], [((found[f"{n}up"] - found[f"{n}down"]) / (2 * (SHIFT if term.kind == "vth" else STEP)))
                              for n, term in enumerate(terms)]


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def split(terms, head, sweep, probe, level, work):
    deck = head.rstrip("\n") + "\n" + control(terms, sweep, probe, level)
    output = simulate(deck, work)
    return thresholds(output, terms, work / "split.out")


# COMBINATION

def combine(terms, sensitivities):
    rows = [{"term": term, "sensitivity": s, "contribution": abs(s) * term.sigma}
            for term, s in zip(terms, sensitivities, strict=True)]
    total = math.sqrt(sum(row["contribution"] ** 2 for row in rows))
    if total <= 0:
        raise OffsetError("every contribution is zero")
    for row in rows:
        row["share"] = 100 * (row["contribution"] / total) ** 2
    rows.sort(key=lambda row: (-row["contribution"], row["term"].name))
    return rows, total


# REPORT

def figures(row):
    term = row["term"]
    if term.kind == "vth":
        return term.sigma * 1e3, "mV", row["sensitivity"] * 1e6 * 1e-3, "uA/mV"
    return term.sigma * 100, "%", row["sensitivity"] * 1e6 / 100, "uA/%"


def markdown(rows, total, nominal, run):
    constants = run["constants"]
    lines = [
        "# Threshold offset split, SKY130",
        "",
        f"This file is generated by `{run['command']}` at commit {run['commit']}. Change the generator "
        "(`lacrxsizer/offsets.py`) or the design and run it again rather than editing the file.",
        "",
        "The input-referred threshold of the extracted receiver channel is the photocurrent at which `v(dout)` "
        f"first crosses vdd/2 in a DC sweep from {SWEEP[1] * 1e6:g} to {SWEEP[2] * 1e6:g} uA in "
        f"{SWEEP[3] * 1e9:g} nA steps. We step every mismatch parameter of the kit on its own in one ngspice run "
        f"at tt, {TEMP} C and {run['vdd']:g} V with the mismatch switched off, and take the central difference "
        "as the sensitivity.",
        "",
        f"- Every finger of a transistor is shifted by +-{SHIFT * 1e3:g} mV in delvto. The finger sigma is "
        f"{constants.nfet * 1e3:g} mV um / sqrt(w l) for the nfet, times the width and length scale that the kit "
        f"applies to the whole nfet delvto, and {constants.pfet * 1e3:g} mV um / sqrt(w l) for the pfet.",
        f"- The body and the head of every poly resistor are changed by +-{STEP * 100:g} %. Their sigmas are "
        f"{constants.body * 100:g} % um / sqrt(w l) and {constants.head * 100:g} % um^0.5 / sqrt(w), with the "
        "drawn w and l, as in the kit's rbody_model and rhead_model.",
        "- A device's sigma is the finger sigma divided by the square root of its finger count.",
        "- The contribution is the magnitude of the sensitivity times sigma. The total is the root sum of squares, "
        "which takes the parameters as independent and the threshold as linear in each.",
        "",
        f"The netlist is `{run['netlist']}` with the sizes in `{run['sizes']}`. The nominal threshold is "
        f"{nominal * 1e6:.3f} uA.",
        "",
        "| Device | Fingers | W/L (um) | Sigma | Sensitivity | Contribution (uA) | Share of variance (%) |",
        "| --- | ---: | --- | ---: | ---: | ---: | ---: |",
    ]
    for row in rows:
        term = row["term"]
        sigma, sigma_unit, sensitivity, sensitivity_unit = figures(row)
        shown = f"{sensitivity:+.4f}".replace("-0.0000", "0.0000").replace("+0.0000", "0.0000")
        lines.append(f"| {term.name} | {term.fingers} | {term.w:g}/{term.l:g} | {sigma:.3f} {sigma_unit} | "
                     f"{shown} {sensitivity_unit} | {row['contribution'] * 1e6:.3f} | {row['share']:.1f} |")
    lines += ["", f"The total threshold sigma is {total * 1e6:.3f} uA.", ""]
    return "\n".join(lines)


def summary(rows, total, nominal, run):
    entries = []
    for row in rows:
        term = row["term"]
        sigma, sigma_unit, sensitivity, sensitivity_unit = figures(row)
        entries.append({"name": term.name, "device": term.device, "kind": term.kind, "fingers": term.fingers,
                        "w_um": term.w, "l_um": term.l, "sigma": sigma, "sigma_unit": sigma_unit,
                        "sensitivity": sensitivity, "sensitivity_unit": sensitivity_unit,
                        "contribution_ua": row["contribution"] * 1e6, "share_pct": row["share"]})
    return json.dumps({"commit": run["commit"], "command": run["command"], "netlist": str(run["netlist"]),
                       "sizes": str(run["sizes"]), "nominal_ua": nominal * 1e6, "total_ua": total * 1e6,
                       "rows": entries}, indent=1) + "\n"


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise OffsetError(f"cannot name the commit: {error}") from None
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


# COMMAND LINE

def channel_head(pdk, netlist, cell, vdd):
    return (f"* threshold offset split of {cell}\n"
            f".lib {pdk}/libs.tech/combined/sky130.lib.spice tt\n"
            f".temp {TEMP}\n"
            f".include {netlist.resolve()}\n"
            f"x1 pd pd_ref dout vdd_rx 0 {cell}\n"
            f"vsup vdd_rx 0 {vdd:g}\n"
            f"iph pd 0 dc 0\n")


def main(argv=None):
    parser = Parser(prog="python3 -m lacrxsizer.offsets")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--netlist", type=Path, default=Path("build/extracted/rx_channel.spice"))
    parser.add_argument("--sizes", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--json", type=Path)
    parser.add_argument("--work", type=Path)
    try:
        arguments = parser.parse_args(argv)
        settings = kit(arguments.kit)
        sizes_path = arguments.sizes or Path("blocks/rx") / arguments.kit / "sizes.json"
        work = arguments.work or Path("build/offsets") / arguments.kit
        pdk = pdk_root() / settings["pdk"]

        constants = mismatch(pdk)
        sizes = read_sizes(sizes_path)
        cell = sizes.get("wrapper", "rx_channel")
        fingers = assign(read_netlist(arguments.netlist, cell), sizes["devices"], PREFIX)
        found = mismatch_terms(fingers, sizes["devices"], constants)
        name = commit()

        head = channel_head(pdk, arguments.netlist, cell, settings["vdd"])
        nominal, sensitivities = split(found, head, SWEEP, "v(dout)", settings["vdd"] / 2, work)
        rows, total = combine(found, sensitivities)
    except (OffsetError, KitError) as error:
        print(f"offsets: {error}", file=sys.stderr)
        return 2

    command = shlex.join(["python3", "-m", "lacrxsizer.offsets", *(argv if argv is not None else sys.argv[1:])])
    run = {"command": command, "commit": name, "netlist": arguments.netlist, "sizes": sizes_path,
           "vdd": settings["vdd"], "constants": constants}
    write_atomic(arguments.out, markdown(rows, total, nominal, run))
    if arguments.json:
        write_atomic(arguments.json, summary(rows, total, nominal, run))
    print(f"threshold {nominal * 1e6:.3f} uA, sigma {total * 1e6:.3f} uA from {len(rows)} terms, "
          f"written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
