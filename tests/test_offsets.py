import json
import math
import os
import re
import statistics
import subprocess
from pathlib import Path

import pytest

from lacrxsizer import kits, offsets

ROOT = Path(__file__).resolve().parents[1]
NFET = offsets.NFET
PFET = offsets.PFET
POLY = "sky130_fd_pr__res_high_po_0p69"
VDD = 1.8


def kit_folder():
    return kits.pdk_root() / "sky130A"


def lean_models(mismatch=0):
    # the continuous models alone load in a fraction of a second
    combined = kit_folder() / "libs.tech" / "combined"
    lines = [f".param MC_MM_SWITCH={mismatch} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for name in ("continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
                 "continuous/models_global", "continuous/models_fet", "continuous/models_resistors",
                 "continuous/models_capacitors", "rescap/sky130_fd_pr__model__res.model"):
        lines.append(f".include {combined / name}.spice")
    return "\n".join(lines) + "\n"


def ngspice(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log[-2000:]
    return done


def term(name, sigma, kind="vth"):
    return offsets.Term(name, name, kind, 1, 1.0, 1.0, sigma, ())


# COMBINATION

@pytest.mark.parametrize("order", [1, -1])
def test_combination_sorts_by_contribution(order):
    small, large = term("MA", 1e-3), term("MB", 3e-3)
    pairs = [(small, 2.0), (large, -1.0)][::order]
    rows, total = offsets.combine([t for t, _ in pairs], [s for _, s in pairs])

    assert [row["term"].name for row in rows] == ["MB", "MA"]
    assert [row["contribution"] for row in rows] == pytest.approx([3e-3, 2e-3])
    assert total == pytest.approx(math.sqrt(13) * 1e-3)
    assert [row["share"] for row in rows] == pytest.approx([900 / 13, 400 / 13])


def test_combination_of_nothing_fails():
    with pytest.raises(offsets.OffsetError, match="every contribution is zero"):
        offsets.combine([term("MA", 1e-3)], [0.0])


# NETLIST AND MAPPING

PAIR = f"""\
* pair, extracted by Magic
.subckt pair inp inm op om t vdd vss
X0 op inp t vss {NFET} ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X1 t inp op vss {NFET} ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X2 om inm t vss {NFET} ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X3 t inm om vss {NFET}
+ ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=0.5
X4 vdd inm vss {POLY} l=40
X5 vss inm vss {POLY} l=40
Cw0 op vss 1.2e-15
Cw1 om vss 1.2e-15
.ends
"""

DEVICES = {
    "M1": {"model": NFET, "w": 5.0, "l": 0.5, "nf": 2, "d": "op", "g": "inp", "s": "t", "b": "vss"},
    "M2": {"model": NFET, "w": 5.0, "l": 0.5, "nf": 2, "d": "om", "g": "inm", "s": "t", "b": "vss"},
    "RT": {"model": POLY, "w": 0.69, "l": 40.0, "nf": 1, "p": "vdd", "m": "inm", "b": "vss"},
    "RB": {"model": POLY, "w": 0.69, "l": 40.0, "nf": 1, "p": "inm", "m": "vss", "b": "vss"},
}


def pair_netlist(tmp_path, text=PAIR):
    path = tmp_path / "pair.spice"
    path.write_text(text)
    return path


def test_instances_map_to_their_devices(tmp_path):
    instances = offsets.read_netlist(pair_netlist(tmp_path), "pair")
    fingers = offsets.assign(instances, DEVICES, "")
    assert {name: [item.name for item in items] for name, items in fingers.items()} == {
        "M1": ["X0", "X1"], "M2": ["X2", "X3"], "RT": ["X4"], "RB": ["X5"]}


def test_prefixed_nets_map_to_the_front_end(tmp_path):
    text = PAIR.replace(" op ", " xrx_frontend_op ").replace(" t ", " xrx_frontend_t ")
    fingers = offsets.assign(offsets.read_netlist(pair_netlist(tmp_path, text), "pair"), DEVICES, offsets.PREFIX)
    assert len(fingers["M1"]) == 2


def test_unmapped_instance_fails(tmp_path):
    text = PAIR.replace("X2 om inm t", "X2 om inm om")
    with pytest.raises(offsets.OffsetError, match=r"instance X2 \(.* om inm om vss w=5 l=0.5\) maps to no device"):
        offsets.assign(offsets.read_netlist(pair_netlist(tmp_path, text), "pair"), DEVICES, "")


def test_doubly_mapped_instance_fails(tmp_path):
    devices = dict(DEVICES, M1_copy=dict(DEVICES["M1"], s="op", d="t"))
    with pytest.raises(offsets.OffsetError, match="instance X0 .* maps to M1 and M1_copy"):
        offsets.assign(offsets.read_netlist(pair_netlist(tmp_path), "pair"), devices, "")


def test_wrong_finger_count_fails(tmp_path):
    devices = dict(DEVICES, M2=dict(DEVICES["M2"], nf=3))
    with pytest.raises(offsets.OffsetError, match="M2 has 3 fingers in the sizes and 2 instances"):
        offsets.assign(offsets.read_netlist(pair_netlist(tmp_path), "pair"), devices, "")


def test_length_tells_resistors_apart(tmp_path):
    text = PAIR.replace("X5 vss inm vss sky130_fd_pr__res_high_po_0p69 l=40", f"X5 vss inm vss {POLY} l=41")
    with pytest.raises(offsets.OffsetError, match="instance X5 .* maps to no device"):
        offsets.assign(offsets.read_netlist(pair_netlist(tmp_path, text), "pair"), DEVICES, "")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(offsets.OffsetError, match="not found"):
        offsets.read_netlist(tmp_path / "none.spice", "pair")


@pytest.mark.parametrize("old, new, message", [
    (".ends\n", "", "no complete .subckt pair"),
    (".subckt pair", ".subckt other", "no complete .subckt pair"),
    ("w=5 l=0.5\nX1", "w=5u l=0.5\nX1", "parameter 'w=5u' is not a number"),
    ("Cw0 op vss", "M9 op vss", "unexpected element M9"),
    ("X4 vdd inm vss", "X4 vdd=inm vss", "cannot read instance line"),
    (f"X4 vdd inm vss {POLY} l=40", "X4 vdd inm l=40", "pair.spice:8: cannot read instance line 'X4 vdd inm l=40'"),
    (f"X4 vdd inm vss {POLY} l=40", "X4 l=40", "pair.spice:8: cannot read instance line 'X4 l=40'"),
    ("Cw0 op vss", ".subckt inner a b\n.ends\nCw0 op vss", "pair.spice:10: nested .subckt"),
    (".ends\n", ".ends\n.subckt pair a\n.ends\n", "pair.spice:13: .subckt pair is defined twice"),
    ("* pair, extracted by Magic\n", "+ w=5\n", "pair.spice:1: continuation line with nothing to continue"),
    ("X1 t inp op", "X0 t inp op", "instance names repeat in pair"),
    ("X5 vss inm vss sky130_fd_pr__res_high_po_0p69 l=40",
     "X5 vss inm vss sky130_fd_pr__res_high_po_0p69 l=40 mult=2", "has mult=2"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    assert old in PAIR
    with pytest.raises(offsets.OffsetError, match=re.escape(message)):
        offsets.read_netlist(pair_netlist(tmp_path, PAIR.replace(old, new, 1)), "pair")


def test_instance_line_with_two_nets_and_a_model_is_read(tmp_path):
    text = PAIR.replace(f"X4 vdd inm vss {POLY} l=40", f"X4 vdd inm {POLY} l=40")
    instances = offsets.read_netlist(pair_netlist(tmp_path, text), "pair")
    assert instances[4] == offsets.Instance("X4", POLY, ("vdd", "inm"), {"l": 40.0})
    with pytest.raises(offsets.OffsetError, match=r"instance X4 \(.* vdd inm l=40\) maps to no device"):
        offsets.assign(instances, DEVICES, "")


def test_subcircuit_without_devices_fails(tmp_path):
    path = pair_netlist(tmp_path, ".subckt pair a b\nCw0 a b 1e-15\n.ends\n")
    with pytest.raises(offsets.OffsetError, match=".subckt pair has no device instances"):
        offsets.read_netlist(path, "pair")


# KIT CONSTANTS

def test_kit_constants_are_read():
    constants = offsets.mismatch(kit_folder())
    assert constants.nfet == 3.356e-3 and constants.pfet == 5.856e-3
    assert constants.body == 2.06e-2 and constants.head == 6.3e-2
    assert constants.nfet_scale == (0.008, 8, 0.992, 0.035, 7, 0.965, 0.001, 56, 0.999)
    assert constants.widths[POLY] == 0.69

    # the nfet scale, by hand for w = 5 um, l = 0.5 um
    assert constants.vth(NFET, 5, 0.5) == pytest.approx(3.356e-3 * 1.12 * 1.014 * 1.0214 / math.sqrt(2.5))
    assert constants.vth(PFET, 5, 0.5) == pytest.approx(5.856e-3 / math.sqrt(2.5))
    assert constants.resistor(POLY, 15) == pytest.approx((2.06e-2 / math.sqrt(0.69 * 15), 6.3e-2 / math.sqrt(0.69)))


def kit_copy(tmp_path, file, old, new):
    source = kit_folder() / "libs.tech" / "combined"
    target = tmp_path / "sky130A" / "libs.tech" / "combined"
    for name in ("continuous/models_global.spice", "continuous/models_fet.spice",
                 "continuous/models_resistors.spice", "rescap/sky130_fd_pr__model__res.model.spice"):
        text = (source / name).read_text()
        if name.endswith(file):
            assert old in text
            text = text.replace(old, new)
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        (target / name).write_text(text)
    return tmp_path / "sky130A"


@pytest.mark.parametrize("file, old, new, message", [
    ("models_global.spice", "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03",
     "sw_mm_vth0_sky130_fd_pr__nfet_01v8 = {3.356e-03*1.1}", "expected one numeric sw_mm_vth0_sky130_fd_pr__nfet_01v8"),
    ("models_fet.spice", "(0.001*56/(w*l)+0.999)}", "(0.001*56/(w*l)+0.999)*1.1}", "delvto of .subckt sky130_fd_pr__nfet_01v8"),
    ("models_fet.spice", "AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}",
     "AGAUSS(0,1.0,1)/sqrt(l*w)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}", "swx_vth of .subckt sky130_fd_pr__nfet_01v8"),
    ("models_fet.spice", "sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}",
     "sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)*(0.028*7/w+0.972)}",
     "delvto of .subckt sky130_fd_pr__pfet_01v8"),
    ("models_resistors.spice", "sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)",
     "sw_mm_sky130_fd_pr__res_high_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*(l+0.247)*mult)",
     "rsh of rbody_model"),
    ("models_resistors.spice", "rbody rb r1 rbody_model", "rbody rb r1 rhead_model", "no element rbody of model rbody_model"),
    ("res.model.spice", "sky130_fd_pr__res_high_po l=l w=", "sky130_fd_pr__res_high_po w=", "no sky130_fd_pr__res_high_po wrapper"),
])
def test_changed_kit_expression_fails(tmp_path, file, old, new, message):
    with pytest.raises(kits.KitError, match=re.escape(message)):
        offsets.mismatch(kit_copy(tmp_path, file, old, new))


def test_model_without_mismatch_fails(tmp_path):
    constants = offsets.mismatch(kit_folder())
    devices = dict(DEVICES, M1=dict(DEVICES["M1"], model="sky130_fd_pr__nfet_01v8_lvt"))
    text = PAIR.replace(f"X0 op inp t vss {NFET}", "X0 op inp t vss sky130_fd_pr__nfet_01v8_lvt")
    text = text.replace(f"X1 t inp op vss {NFET}", "X1 t inp op vss sky130_fd_pr__nfet_01v8_lvt")
    fingers = offsets.assign(offsets.read_netlist(pair_netlist(tmp_path, text), "pair"), devices, "")
    with pytest.raises(offsets.OffsetError, match="no threshold mismatch model for sky130_fd_pr__nfet_01v8_lvt"):
        offsets.mismatch_terms(fingers, devices, constants)


# NGSPICE OUTPUT

def test_threshold_output_must_be_complete():
    terms = [term("MA", 1e-3)]
    good = "splitnominal = 1.0e-05\nsplit0up = 1.1e-05\nsplit0down = 0.9e-05\n"
    nominal, [sensitivity] = offsets.thresholds(good, terms, "log")
    assert nominal == 1e-5 and sensitivity == pytest.approx(0.2e-5 / (2 * offsets.SHIFT))
    with pytest.raises(offsets.OffsetError, match="no threshold for 0down"):
        offsets.thresholds(good.replace("split0down", "other"), terms, "log")
    with pytest.raises(offsets.OffsetError, match="no threshold in 'split0up = nan'"):
        offsets.thresholds(good.replace("1.1e-05", "nan"), terms, "log")
    with pytest.raises(offsets.OffsetError, match="printed twice"):
        offsets.thresholds(good + "split0up = 1.2e-05\n", terms, "log")


# HAND CALCULATION

def pair_head(netlist):
    return ("* offset split of a resistor-loaded pair with an ideal tail\n" + lean_models()
            + f".temp 27\n.include {netlist}\n"
            + "x1 inp inm op om t vdd 0 pair\n"
            + f"vsup vdd 0 {VDD}\nvin inp 0 dc 0.9\nitail t 0 100u\nrla vdd op 5k\nrlb vdd om 5k\n")


def divider_resistances(tmp_path):
    deck = (f"* divider resistances\n{lean_models()}.temp 27\n"
            f"x4 vdd inm 0 {POLY} l=40\nvsup vdd 0 {VDD}\nrb inm 0 1e9\n"
            ".control\nop\nprint @r.x4.x0.rbody[resistance]\nprint @r.x4.x0.rhead[resistance]\n.endc\n.end\n")
    (tmp_path / "divider.sp").write_text(deck)
    done = ngspice(tmp_path / "divider.sp")
    values = dict(re.findall(r"@r\.x4\.x0\.(rbody|rhead)\[resistance\] = (\S+)", done.stdout))
    return float(values["rbody"]), float(values["rhead"])


def test_split_of_a_pair_matches_the_hand_calculation(tmp_path):
    netlist = pair_netlist(tmp_path, PAIR.replace("X5 vss inm vss", "X5 inm vss vss"))
    devices = dict(DEVICES, RB=dict(DEVICES["RB"]))
    constants = offsets.mismatch(kit_folder())
    fingers = offsets.assign(offsets.read_netlist(netlist, "pair"), devices, "")
    terms = offsets.mismatch_terms(fingers, devices, constants)
    nominal, sensitivities = offsets.split(terms, pair_head(netlist), ("vin", 0.8, 1.0, 0.5e-3),
                                           "v(op) - v(om)", 0.0, tmp_path / "work")
    rows, total = offsets.combine(terms, sensitivities)
    found = {row["term"].name: row for row in rows}

    # the pair flips where vin meets the divider, so each input device moves the threshold by its own shift
    assert nominal == pytest.approx(VDD / 2, abs=1e-6)
    assert found["M1"]["sensitivity"] == pytest.approx(1.0, rel=0.01)
    assert found["M2"]["sensitivity"] == pytest.approx(-1.0, rel=0.01)
    finger = 3.356e-3 * 1.12 * 1.014 * 1.0214 / math.sqrt(5 * 0.5)
    assert found["M1"]["contribution"] == pytest.approx(finger / math.sqrt(2), rel=0.01)
    assert found["M2"]["contribution"] == pytest.approx(finger / math.sqrt(2), rel=0.01)

    # the divider moves by vdd/4 times the section's share of the resistance, per unit change
    body, head = divider_resistances(tmp_path)
    for name, sign in (("RT", -1), ("RB", 1)):
        assert found[f"{name} body"]["sensitivity"] == pytest.approx(sign * VDD / 4 * body / (body + head), rel=0.002)
        assert found[f"{name} head"]["sensitivity"] == pytest.approx(sign * VDD / 4 * head / (body + head), rel=0.002)
        assert found[f"{name} body"]["contribution"] == pytest.approx(
            VDD / 4 * body / (body + head) * 2.06e-2 / math.sqrt(0.69 * 40), rel=0.002)
        assert found[f"{name} head"]["contribution"] == pytest.approx(
            VDD / 4 * head / (body + head) * 6.3e-2 / math.sqrt(0.69), rel=0.002)
    assert total == pytest.approx(math.sqrt(sum(row["contribution"] ** 2 for row in rows)))


def test_sweep_that_never_crosses_fails(tmp_path):
    netlist = pair_netlist(tmp_path, PAIR.replace("X5 vss inm vss", "X5 inm vss vss"))
    fingers = offsets.assign(offsets.read_netlist(netlist, "pair"), DEVICES, "")
    terms = offsets.mismatch_terms(fingers, DEVICES, offsets.mismatch(kit_folder()))[:1]
    with pytest.raises(offsets.OffsetError, match="ngspice failed .*out of interval"):
        offsets.split(terms, pair_head(netlist), ("vin", 0.8, 1.0, 0.5e-3), "v(op) - v(om)", 5.0, tmp_path / "work")


# SECOND SIMULATION OF SIGMA

def test_sigmas_match_the_kit_monte_carlo(tmp_path):
    # every instance draws its own mismatch, so one run holds the whole sample
    count = 100
    lines = ["* mismatch of single devices", lean_models(mismatch=1), ".option seed=3", ".temp 27",
             f"vsup vdd 0 {VDD}", "vg g 0 0.9"]
    for k in range(count):
        lines += [f"xn{k} vdd g 0 0 {NFET} w=1 l=0.3", f"xp{k} 0 g vdd vdd {PFET} w=1 l=0.3",
                  f"xr{k} vdd 0 0 {POLY} l=15"]
    lines += [".control", "op"]
    for k in range(count):
        lines += [f"print @m.xn{k}.m{NFET}[delvto]", f"print @m.xp{k}.m{PFET}[delvto]",
                  f"print @r.xr{k}.x0.rbody[resistance]", f"print @r.xr{k}.x0.rhead[resistance]"]
    (tmp_path / "mc.sp").write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    done = ngspice(tmp_path / "mc.sp")

    values = {"xn": [], "xp": [], "rbody": [], "rhead": []}
    for kind, section, value in re.findall(r"^@[mr]\.(xn|xp|xr)\d+\.(?:x0\.(rbody|rhead)|\S+)\[\w+\] = (\S+)$",
                                           done.stdout, re.M):
        values[section or kind].append(float(value))
    assert all(len(found) == count for found in values.values()), {k: len(v) for k, v in values.items()}

    constants = offsets.mismatch(kit_folder())
    body, head = constants.resistor(POLY, 15)
    expected = {"xn": constants.vth(NFET, 1, 0.3), "xp": constants.vth(PFET, 1, 0.3), "rbody": body, "rhead": head}
    for name, sample in values.items():
        spread = statistics.stdev(sample)
        if name.startswith("r"):
            spread /= statistics.fmean(sample)
        # 100 draws give the sample sigma to about 7 %, and the nfet scale alone is 1.7 here
        assert spread == pytest.approx(expected[name], rel=0.25), name


# REPORT

def test_report_names_its_run_and_keeps_the_order():
    rows, total = offsets.combine([term("MA", 1e-3), term("RB body", 0.005, "body")], [2e-5, 1e-6])
    run = {"command": "python3 -m lacrxsizer.offsets --out x.md", "commit": "abc1234", "netlist": "n.spice",
           "sizes": "s.json", "vdd": VDD, "constants": offsets.mismatch(kit_folder())}
    text = offsets.markdown(rows, total, 1.0e-5, run)
    assert "`python3 -m lacrxsizer.offsets --out x.md` at commit abc1234" in text
    table = [line for line in text.splitlines() if line.startswith("| MA") or line.startswith("| RB")]
    assert table[0].startswith("| MA | 1 | 1/1 | 1.000 mV | +0.0200 uA/mV | 0.020 |")
    assert table[1].startswith("| RB body | 1 | 1/1 | 0.500 % | +0.0100 uA/% | 0.005 |")
    assert f"The total threshold sigma is {math.hypot(0.02, 0.005):.3f} uA." in text


def test_json_report_matches_the_hand_figures_and_the_markdown_report():
    rows, total = offsets.combine([term("MA", 1e-3), term("RB body", 0.005, "body")], [2e-5, -1e-6])
    run = {"command": "python3 -m lacrxsizer.offsets --out x.md", "commit": "abc1234", "netlist": "n.spice",
           "sizes": "s.json", "vdd": VDD, "constants": offsets.mismatch(kit_folder())}
    data = json.loads(offsets.summary(rows, total, 1.0e-5, run))

    # 20 uA/V times 1 mV and 1 uA per unit times 0.5 %
    assert data["nominal_ua"] == pytest.approx(10.0)
    assert data["total_ua"] == pytest.approx(math.hypot(0.02, 0.005))
    assert [row["name"] for row in data["rows"]] == ["MA", "RB body"]
    assert [row["contribution_ua"] for row in data["rows"]] == pytest.approx([0.02, 0.005])
    assert [row["share_pct"] for row in data["rows"]] == pytest.approx([1600 / 17, 100 / 17])
    assert [(row["sigma"], row["sigma_unit"]) for row in data["rows"]] == [(pytest.approx(1.0), "mV"),
                                                                           (pytest.approx(0.5), "%")]
    assert [(row["sensitivity"], row["sensitivity_unit"]) for row in data["rows"]] == [
        (pytest.approx(0.02), "uA/mV"), (pytest.approx(-0.01), "uA/%")]
    assert (data["commit"], data["command"], data["netlist"], data["sizes"]) == (
        "abc1234", run["command"], "n.spice", "s.json")

    # the markdown table of the same run, row by row
    text = offsets.markdown(rows, total, 1.0e-5, run)
    table = [line for line in text.splitlines() if line.startswith(("| MA ", "| RB "))]
    assert len(table) == len(data["rows"])
    for line, row in zip(table, data["rows"]):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        assert cells[0] == row["name"] and int(cells[1]) == row["fingers"]
        assert cells[3] == f"{row['sigma']:.3f} {row['sigma_unit']}"
        assert cells[4] == f"{row['sensitivity']:+.4f} {row['sensitivity_unit']}"
        assert float(cells[5]) == pytest.approx(row["contribution_ua"], abs=5e-4)
        assert float(cells[6]) == pytest.approx(row["share_pct"], abs=0.05)
    assert f"The total threshold sigma is {data['total_ua']:.3f} uA." in text
    assert f"The nominal threshold is {data['nominal_ua']:.3f} uA." in text


def test_command_with_missing_netlist_writes_nothing(tmp_path, capsys):
    out = tmp_path / "offsets.md"
    code = offsets.main(["--netlist", str(tmp_path / "none.spice"), "--sizes", str(ROOT / "blocks/rx/sky130/sizes.json"),
                         "--out", str(out), "--work", str(tmp_path / "work")])
    assert code == 2
    assert "none.spice not found" in capsys.readouterr().err
    assert not out.exists()


def test_command_with_unknown_kit_fails(tmp_path, capsys):
    assert offsets.main(["--kit", "nokit", "--out", str(tmp_path / "offsets.md")]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
