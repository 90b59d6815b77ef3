import bisect
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from statistics import fmean

import pytest

from lacrxsizer import measure

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
UI = 1e-9
PREAMBLE = 16
LATENCY = 300e-12
STEP = 1e-12  # half width of a synthetic output edge
BITS = measure.pattern(PREAMBLE)


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)


# HELPERS

def piecewise(points):
    times = [t for t, _ in points]

    def value(t):
        i = bisect.bisect_right(times, t)
        if i == 0:
            return points[0][1]
        if i == len(points):
            return points[-1][1]
        (t0, v0), (t1, v1) = points[i - 1], points[i]
        return v0 + (v1 - v0) * (t - t0) / (t1 - t0)

    return value


def output(received=BITS, latency=lambda k, rising: LATENCY, delay=0.0):
    points = [(0.0, VDD * received[0])]
    for k in range(1, len(received)):
        if received[k] != received[k - 1]:
            t = delay + k * UI + measure.EDGE / 2 + latency(k, received[k] == 1)
            points += [(t - STEP, VDD * received[k - 1]), (t + STEP, VDD * received[k])]
    return points


def supply_current(levels, base=0.5e-3, delay=0.0):
    # steps sit just outside their bit window
    points = [(0.0, base)]
    for k, level in sorted(levels.items()):
        start, stop = delay + k * UI, delay + (k + 1) * UI
        points += [(start - STEP, base), (start, level), (stop, level), (stop + STEP, base)]
    return points


def write_wave(path, names, rows):
    lines = [" ".join(names)] + [" ".join(repr(float(v)) for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_prbs(path, dout, idd=None, end=None, names=("time", "v(dout)", "i(vidd)")):
    idd = idd or supply_current({})
    end = (len(BITS) + 2) * UI if end is None else end
    times = sorted({t for t, _ in dout + idd if t < end} | {end})
    signals = {"time": lambda t: t, "v(dout)": piecewise(dout), "i(vidd)": piecewise(idd)}
    rows = [[signals[name.lower()](t) for name in names] for t in times]
    return write_wave(path, names, rows)


def run(capsys, *argv):
    measure.main([str(a) for a in argv])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+(\.\d+)?(e[-+]\d+)?)", line)
        assert match, line
        figures[match[1]] = float(match[2])
    return figures


def prbs(capsys, path, *extra, ui=UI):
    return run(capsys, "prbs", "--wave", path, "--ui", ui, "--preamble", PREAMBLE,
               "--bits", 127, "--vdd", VDD, *extra)


def failure(*argv):
    with pytest.raises(SystemExit) as caught:
        measure.main([str(a) for a in argv])
    message = caught.value.code
    assert isinstance(message, str) and message.startswith("measure: ") and "\n" not in message
    return message


def prbs_failure(path, *extra):
    return failure("prbs", "--wave", path, "--ui", UI, "--preamble", PREAMBLE, "--bits", 127, *extra)


# STIMULUS

def test_prbs7_sequence():
    bits = measure.prbs7()
    assert bits[:16] == [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert len(bits) == 127 and sum(bits) == 64
    assert all(bits[(n + 7) % 127] == bits[n] ^ bits[(n + 1) % 127] for n in range(127))
    assert all(bits[s:] + bits[:s] != bits for s in range(1, 127))


def test_pattern_preamble():
    period = measure.prbs7()
    assert len(measure.pattern()) == 143
    assert measure.pattern()[:16] == period[-16:]
    assert measure.pattern()[16:] == period
    assert measure.pattern(0) == period
    assert measure.pattern(3) == period[-3:] + period
    rising = sum(BITS[k] > BITS[k - 1] for k in range(16, 143))
    falling = sum(BITS[k] < BITS[k - 1] for k in range(16, 143))
    assert rising == falling == 32


def test_pwl_points():
    bits = [0, 1, 1, 0, 1]
    points = measure.pwl_points(bits, 1e-9, 0.5e-9, 20e-6)
    expected = [(0.0, 0.0), (1.5e-9, 0.0), (1.6e-9, 20e-6), (3.5e-9, 20e-6), (3.6e-9, 0.0),
                (4.5e-9, 0.0), (4.6e-9, 20e-6)]
    assert len(points) == len(expected)
    for (t, v), (t_expected, v_expected) in zip(points, expected):
        assert t == pytest.approx(t_expected, abs=1e-18) and v == v_expected
    assert measure.pwl_points([1, 1, 0], 1e-9, 0.0, 20e-6)[0] == (0.0, 20e-6)
    with pytest.raises(ValueError):
        measure.pwl_points(bits, 50e-12, 0.0, 20e-6)


# CROSSINGS AND SAMPLING

MID = VDD / 2
DIRECTIONS = pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])


def edge(values, rising):
    # falling cases are the rising ones mirrored about mid-swing
    values = values if rising else [VDD - v for v in values]
    return [k * 1e-9 for k in range(len(values))], values


def crossings(times, values, start=0.0, stop=None):
    stop = times[-1] if stop is None else stop
    return [measure.crossing(times, values, MID, rising, start, stop) for rising in (True, False)]


@DIRECTIONS
def test_crossing_through_a_sample_on_the_level(rising):
    times, values = edge([0.0, MID, VDD], rising)
    assert crossings(times, values) == ([1e-9, None] if rising else [None, 1e-9])


@DIRECTIONS
def test_crossing_not_counted_for_a_touch_of_the_level(rising):
    times, values = edge([0.0, MID, 0.0], rising)
    assert crossings(times, values) == [None, None]


@DIRECTIONS
def test_crossing_from_a_start_on_the_level_counted_when_leaving(rising):
    times, values = edge([MID, MID, VDD], rising)
    assert crossings(times, values) == ([1e-9, None] if rising else [None, 1e-9])
    times, values = edge([MID, VDD], rising)
    assert crossings(times, values) == ([0.0, None] if rising else [None, 0.0])


@DIRECTIONS
def test_crossing_after_a_rest_on_the_level_counted_when_leaving(rising):
    times, values = edge([0.0, MID, MID, VDD], rising)
    assert crossings(times, values) == ([2e-9, None] if rising else [None, 2e-9])
    times, values = edge([0.0, MID, MID, 0.0], rising)
    assert crossings(times, values) == [None, None]


@DIRECTIONS
def test_crossing_after_a_touch_of_the_level(rising):
    times, values = edge([0.0, MID, 0.0, VDD], rising)
    expected = pytest.approx(2.5e-9, abs=1e-21)
    assert crossings(times, values) == ([expected, None] if rising else [None, expected])


@DIRECTIONS
def test_crossing_keeps_the_side_held_before_the_window(rising):
    times, values = edge([0.0, MID, MID, VDD], rising)
    assert crossings(times, values, start=1.5e-9) == ([2e-9, None] if rising else [None, 2e-9])
    times, values = edge([VDD, MID, MID, VDD], rising)
    assert crossings(times, values, start=1.5e-9) == [None, None]


def test_sample_two_rows():
    times, values = [0.0, 2e-9], [0.2, 1.8]
    assert measure.sample(times, values, 0.0) == 0.2
    assert measure.sample(times, values, 0.5e-9) == pytest.approx(0.6, rel=1e-12)
    assert measure.sample(times, values, 2e-9) == 1.8
    with pytest.raises(measure.MeasureError, match="does not reach 2.1e-09 s"):
        measure.sample(times, values, 2.1e-9)


def test_sample_repeated_last_time():
    # a step at the end reads as its later value
    times, values = [0.0, 1e-9, 1e-9], [0.0, 0.9, 1.8]
    assert measure.sample(times, values, 0.5e-9) == pytest.approx(0.45, rel=1e-12)
    assert measure.sample(times, values, 1e-9) == 1.8


# HAND CALCULATION

def single_pole(tau, peak, threshold, ui, dt=1e-12):
    stimulus = measure.pwl_points(BITS, ui, 0.0, peak)
    light = piecewise(stimulus)
    decay = math.exp(-dt / tau)
    response = current = stimulus[0][1]
    state = response > threshold
    points = [(0.0, VDD * state)]
    steps = round((len(BITS) + 2) * ui / dt)
    for i in range(1, steps + 1):
        new = light(i * dt)
        slope = (new - current) / dt
        response = new - slope * tau + (response - current + slope * tau) * decay
        current = new
        if (response > threshold) != state:
            points += [((i - 1) * dt, VDD * state), (i * dt, VDD * (not state))]
            state = not state
    return points + [(steps * dt, VDD * state)]


def test_single_pole_receiver(tmp_path, capsys):
    tau, peak, threshold, ui = 0.4e-9, 20e-6, 5e-6, 4e-9
    points = single_pole(tau, peak, threshold, ui)
    half = measure.EDGE / (2 * tau)
    gain = math.sinh(half) / half  # ramp instead of a step
    t_on = tau * math.log(gain * peak / (peak - threshold))
    t_off = tau * math.log(gain * peak / threshold)

    times, dout = [t for t, _ in points], [v for _, v in points]
    rising, falling = measure.latencies(times, dout, ui, 0.0, VDD / 2, PREAMBLE)
    assert len(rising) == len(falling) == 32
    assert all(abs(t - t_on) < 1e-12 for t in rising)
    assert all(abs(t - t_off) < 1e-12 for t in falling)
    assert max(rising) < min(falling)
    assert fmean(rising) == pytest.approx(tau * math.log(peak / (peak - threshold)), abs=3e-12)
    assert fmean(falling) == pytest.approx(tau * math.log(peak / threshold), abs=3e-12)

    path = write_prbs(tmp_path / "w.txt", points, end=points[-1][0])
    figures = prbs(capsys, path, ui=ui)
    assert figures["pwd_pct"] == pytest.approx((t_off - t_on) / ui * 100, abs=0.05)
    assert figures["delay_ns"] == pytest.approx((t_on + t_off) / 2 * 1e9, abs=0.002)
    assert figures["jitter_pp_ps"] < 2
    assert figures["errors"] == 0


# ERRORS

def flipped(*offsets):
    received = list(BITS)
    for offset in offsets:
        received[PREAMBLE + offset] ^= 1
    return received


def test_errors_clean(tmp_path, capsys):
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output()))
    assert figures["errors"] == 0
    assert figures["pwd_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["delay_ns"] == pytest.approx(0.3)


def test_errors_one_flip(tmp_path, capsys):
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(flipped(10))))
    assert figures["errors"] == 1


def test_errors_several_flips(tmp_path, capsys):
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(flipped(5, 40, 41, 100, 126))))
    assert figures["errors"] == 5


def test_lost_bit_voids_timing(tmp_path, capsys):
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(flipped(13))))
    assert figures["errors"] == 1
    assert figures["pwd_pct"] == 100
    assert figures["jitter_pp_ps"] == pytest.approx(1000)
    assert figures["delay_ns"] == pytest.approx(0.3)


@pytest.mark.parametrize("level, errors", [(1, 63), (0, 64)])
def test_stuck_output(tmp_path, capsys, level, errors):
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", [(0.0, VDD * level)]))
    assert figures["pwd_pct"] == 100
    assert figures["jitter_pp_ps"] == pytest.approx(1000)
    assert figures["delay_ns"] == pytest.approx(1.0)
    assert figures["errors"] == errors


def test_no_crossing_samples_half_ui_late(tmp_path, capsys):
    # inverted output 0.75 UI late, so every crossing lands outside its window
    inverted = [1 - bit for bit in BITS]
    dout = output(inverted, latency=lambda k, rising: 0.75 * UI)
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", dout))
    assert figures["pwd_pct"] == 100 and figures["delay_ns"] == pytest.approx(1.0)
    assert figures["errors"] == 127


def test_waveform_too_short(tmp_path):
    dout = output(latency=lambda k, rising: 600e-12)
    path = write_prbs(tmp_path / "w.txt", dout, end=len(BITS) * UI)
    assert "does not reach 1.4315e-07 s" in prbs_failure(path, "--vdd", VDD)


def test_delay_shifts_grid(tmp_path, capsys):
    path = write_prbs(tmp_path / "w.txt", output(delay=2e-9), supply_current({40: 0.8e-3}, delay=2e-9),
                      end=(len(BITS) + 4) * UI)
    figures = prbs(capsys, path, "--delay", 2e-9)
    assert figures["errors"] == 0
    assert figures["delay_ns"] == pytest.approx(0.3)
    assert figures["idd_ma"] == pytest.approx(0.8)


# JITTER AND PULSE WIDTH

def extra_delays(rising_extra, falling_extra):
    edges = {True: [], False: []}
    for k in range(PREAMBLE, len(BITS)):
        if BITS[k] != BITS[k - 1]:
            edges[BITS[k] == 1].append(k)
    extras = {edges[True][3]: rising_extra[0], edges[True][20]: rising_extra[1],
              edges[False][7]: falling_extra[0], edges[False][30]: falling_extra[1]}
    return lambda k, rising: LATENCY + extras.get(k, 0.0)


@pytest.mark.parametrize("rising_extra, falling_extra, expected", [
    ((40e-12, -30e-12), (10e-12, -5e-12), 70),
    ((10e-12, -5e-12), (40e-12, -30e-12), 70),
    ((25e-12, 0.0), (0.0, 15e-12), 25),
    ((0.0, 15e-12), (25e-12, 0.0), 25),
])
def test_jitter_worst_edge_set(tmp_path, capsys, rising_extra, falling_extra, expected):
    dout = output(latency=extra_delays(rising_extra, falling_extra))
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", dout))
    assert figures["jitter_pp_ps"] == pytest.approx(expected, abs=1e-6)
    assert figures["errors"] == 0


@pytest.mark.parametrize("rising_extra, falling_extra, expected", [
    ((-30e-12, 40e-12), (0.0, 0.0), 70),
    ((0.0, 0.0), (-30e-12, 40e-12), 70),
    ((-5e-12, 10e-12), (-30e-12, 40e-12), 70),
])
def test_jitter_slow_edge_after_fast_edge(tmp_path, capsys, rising_extra, falling_extra, expected):
    dout = output(latency=extra_delays(rising_extra, falling_extra))
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", dout))
    assert figures["jitter_pp_ps"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("spread, passes", [(99e-12, True), (101e-12, False)])
def test_jitter_limit(tmp_path, capsys, spread, passes):
    dout = output(latency=extra_delays((spread, 0.0), (0.0, 0.0)))
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", dout))
    assert figures["jitter_pp_ps"] == pytest.approx(spread * 1e12, abs=1e-6)
    assert (figures["jitter_pp_ps"] <= 100) == passes


@pytest.mark.parametrize("skew, passes", [(0.149, True), (0.151, False)])
def test_pwd_limit(tmp_path, capsys, skew, passes):
    dout = output(latency=lambda k, rising: LATENCY + skew * UI * rising)
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", dout))
    assert figures["pwd_pct"] == pytest.approx(skew * 100, abs=1e-6)
    assert (figures["pwd_pct"] <= 15) == passes
    assert figures["delay_ns"] == pytest.approx((LATENCY + skew * UI / 2) * 1e9)


def test_pwd_falling_later(tmp_path, capsys):
    dout = output(latency=lambda k, rising: LATENCY + 0.1 * UI * (not rising))
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", dout))
    assert figures["pwd_pct"] == pytest.approx(10, abs=1e-6)


# ONE EDGE SENSE

# The measured bits start at the first bit of the period. After a preamble of 16 bits the first seven
# hold one light-on edge, and with no preamble the first thirteen hold one light-off edge.
SENSES = pytest.mark.parametrize("preamble, bits, rising, falling", [
    (16, 7, 1, 0),
    (0, 13, 0, 1),
    (0, 7, 0, 0),
], ids=["light_on_only", "light_off_only", "neither"])
BOTH = pytest.mark.parametrize("preamble, bits", [(16, 8), (0, 14)], ids=["light_on_first", "light_off_first"])


def senses(preamble, bits, rising, falling):
    return (f"the measured bits need both a light-on and a light-off edge, but bits {preamble} to "
            f"{preamble + bits - 1} have {rising} light-on and {falling} light-off edges")


@SENSES
def test_prbs_needs_both_edge_senses(tmp_path, preamble, bits, rising, falling):
    path = write_prbs(tmp_path / "w.txt", output(measure.pattern(preamble)))
    message = failure("prbs", "--wave", path, "--ui", UI, "--preamble", preamble, "--bits", bits, "--vdd", VDD)
    assert message == "measure: " + senses(preamble, bits, rising, falling)


@BOTH
def test_prbs_with_one_edge_of_each_sense(tmp_path, capsys, preamble, bits):
    dout = output(measure.pattern(preamble), latency=lambda k, rising: LATENCY + 0.1 * UI * rising)
    figures = run(capsys, "prbs", "--wave", write_prbs(tmp_path / "w.txt", dout), "--ui", UI,
                  "--preamble", preamble, "--bits", bits, "--vdd", VDD)
    assert figures["errors"] == 0
    assert figures["pwd_pct"] == pytest.approx(10, abs=1e-6)


def slope_runs(tmp_path, preamble, bits, high_on=0.0):
    received = measure.pattern(preamble)
    low = skewed(tmp_path / "low.txt", received=received)
    high = skewed(tmp_path / "high.txt", on=high_on, received=received)
    return low, high, ["slope", "--low", low, "--high", high, "--shift", SHIFT, "--ui", UI,
                       "--preamble", preamble, "--bits", bits, "--vdd", VDD]


@SENSES
def test_slope_needs_both_edge_senses(tmp_path, preamble, bits, rising, falling):
    low, _, argv = slope_runs(tmp_path, preamble, bits)
    assert failure(*argv) == f"measure: {low}: " + senses(preamble, bits, rising, falling)


@BOTH
def test_slope_with_one_edge_of_each_sense(tmp_path, capsys, preamble, bits):
    _, _, argv = slope_runs(tmp_path, preamble, bits, high_on=0.1 * UI)
    assert run(capsys, *argv)["pwd_per_ua_pct"] == pytest.approx(10, abs=1e-6)


# SUPPLY CURRENT

@pytest.mark.parametrize("levels", [
    {PREAMBLE: 0.8e-3, PREAMBLE + 126: 0.7e-3},
    {PREAMBLE: 0.7e-3, PREAMBLE + 126: 0.8e-3},
])
def test_idd_highest_window(tmp_path, capsys, levels):
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(), supply_current(levels)))
    assert figures["idd_ma"] == pytest.approx(0.8, rel=1e-9)


def test_idd_ignores_preamble(tmp_path, capsys):
    idd = supply_current({3: 5e-3, PREAMBLE - 1: 4e-3, PREAMBLE + 60: 0.7e-3})
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(), idd))
    assert figures["idd_ma"] == pytest.approx(0.7, rel=1e-9)


def test_idd_trapezoid_on_uneven_grid(tmp_path, capsys):
    start = PREAMBLE * UI
    idd = [(0.0, 0.0), (start, 0.0), (start + 0.2 * UI, 1e-3), (start + UI, 0.0)]
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(), idd))
    assert figures["idd_ma"] == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("level, passes", [(0.99e-3, True), (1.01e-3, False)])
def test_idd_limit(tmp_path, capsys, level, passes):
    idd = supply_current({PREAMBLE + 50: level})
    figures = prbs(capsys, write_prbs(tmp_path / "w.txt", output(), idd))
    assert figures["idd_ma"] == pytest.approx(level * 1e3, rel=1e-9)
    assert (figures["idd_ma"] <= 1.0) == passes


def test_negative_supply_current_fails(tmp_path):
    path = write_prbs(tmp_path / "w.txt", output(), [(0.0, -0.5e-3)])
    assert "idd_ma came out negative" in prbs_failure(path, "--vdd", VDD)


# THRESHOLD

def sweep(tmp_path, levels, name="i-sweep"):
    rows = [(i * 0.1e-6, level) for i, level in enumerate(levels)]
    return write_wave(tmp_path / "t.txt", [name, "v(dout)"], rows)


def test_threshold_crossing(tmp_path, capsys):
    path = sweep(tmp_path, [0.0] * 51 + [VDD] * 50)
    assert run(capsys, "thresh", "--wave", path, "--vdd", VDD)["ith_ua"] == pytest.approx(5.05, rel=1e-9)


def test_threshold_first_crossing_any_column_name(tmp_path, capsys):
    path = sweep(tmp_path, [0.0] * 20 + [0.45, 1.35] + [VDD] * 10 + [0.0] * 10, name="I-Sweep")
    assert run(capsys, "thresh", "--wave", path, "--vdd", VDD)["ith_ua"] == pytest.approx(2.05, rel=1e-9)


def test_threshold_without_crossing_fails(tmp_path):
    path = sweep(tmp_path, [0.0] * 50 + [VDD / 2 - 1e-3])
    assert "never crosses" in failure("thresh", "--wave", path, "--vdd", VDD)


def test_threshold_without_crossing_names_both_sweep_ends(tmp_path):
    path = sweep(tmp_path, [0.0] * 50 + [VDD / 2 - 1e-3])
    assert failure("thresh", "--wave", path, "--vdd", VDD) == (
        "measure: v(dout) never crosses vdd/2 = 0.9 V in the sweep from 0 A to 5e-06 A")

    # downward sweep
    rows = [((50 - i) * 0.1e-6, VDD) for i in range(51)]
    path = write_wave(tmp_path / "t.txt", ["i-sweep", "v(dout)"], rows)
    assert failure("thresh", "--wave", path, "--vdd", VDD) == (
        "measure: v(dout) never crosses vdd/2 = 0.9 V in the sweep from 5e-06 A to 0 A")


@pytest.mark.parametrize("before", [0.0, VDD], ids=["from_below", "from_above"])
def test_threshold_not_crossed_by_a_touch_of_mid_swing(tmp_path, capsys, before):
    path = sweep(tmp_path, [before] * 10 + [VDD / 2] + [before] * 10)
    assert "never crosses" in failure("thresh", "--wave", path, "--vdd", VDD)
    path = sweep(tmp_path, [before] * 10 + [VDD / 2] + [before] * 10 + [VDD - before] * 5)
    assert run(capsys, "thresh", "--wave", path, "--vdd", VDD)["ith_ua"] == pytest.approx(2.05, rel=1e-9)


@pytest.mark.parametrize("after", [VDD, 0.0], ids=["rising", "falling"])
def test_threshold_from_mid_swing_counted_when_leaving(tmp_path, capsys, after):
    path = sweep(tmp_path, [VDD / 2] * 4 + [after] * 5)
    assert run(capsys, "thresh", "--wave", path, "--vdd", VDD)["ith_ua"] == pytest.approx(0.3, rel=1e-9)


# THRESHOLD SLOPE

SHIFT = 0.5e-6


def slope(capsys, low, high, *extra, ui=UI):
    return run(capsys, "slope", "--low", low, "--high", high, "--ui", ui, "--preamble", PREAMBLE,
               "--bits", 127, "--vdd", VDD, *extra)


def slope_failure(low, high, shift=SHIFT):
    return failure("slope", "--low", low, "--high", high, f"--shift={shift}", "--ui", UI,
                   "--preamble", PREAMBLE, "--bits", 127, "--vdd", VDD)


def skewed(path, on=0.0, off=0.0, received=BITS):
    dout = output(received, latency=lambda k, rising: LATENCY + (on if rising else off))
    return write_prbs(path, dout)


@pytest.mark.parametrize("low, high, per_ua", [
    (dict(), dict(on=0.1 * UI), 10),
    (dict(on=0.1 * UI), dict(), -10),
    (dict(), dict(off=0.1 * UI), -10),
    (dict(off=0.1 * UI), dict(on=0.05 * UI), 15),
], ids=["more_on_high", "less_on_high", "more_off_high", "off_to_on"])
def test_slope_signed_by_the_runs(tmp_path, capsys, low, high, per_ua):
    figures = slope(capsys, skewed(tmp_path / "low.txt", **low), skewed(tmp_path / "high.txt", **high),
                    "--shift", SHIFT)
    assert list(figures) == ["pwd_per_ua_pct", "pwd_per_ua_ps", "pwd_signed_low_pct", "pwd_signed_high_pct"]
    assert figures["pwd_per_ua_pct"] == pytest.approx(per_ua, abs=1e-6)
    assert figures["pwd_per_ua_ps"] == pytest.approx(per_ua * UI / 100 * 1e12, abs=1e-4)
    for name, run_skew in (("low", low), ("high", high)):
        signed = (run_skew.get("on", 0.0) - run_skew.get("off", 0.0)) / UI * 100
        assert figures[f"pwd_signed_{name}_pct"] == pytest.approx(signed, abs=1e-6)


def test_slope_scales_with_the_shift(tmp_path, capsys):
    low, high = skewed(tmp_path / "low.txt"), skewed(tmp_path / "high.txt", on=0.1 * UI)
    assert slope(capsys, low, high, "--shift", 0.25e-6)["pwd_per_ua_pct"] == pytest.approx(20, abs=1e-6)


@pytest.mark.parametrize("shift", [0, -SHIFT, "nan"], ids=["zero", "negative", "nan"])
def test_slope_refuses_a_shift_that_is_not_positive(tmp_path, shift):
    low, high = skewed(tmp_path / "low.txt"), skewed(tmp_path / "high.txt")
    assert "--shift must be a positive current" in slope_failure(low, high, shift)


@pytest.mark.parametrize("shift", [["--shift", "-5e-07"], ["--shift=-5e-07"]], ids=["separate", "joined"])
def test_slope_negative_shift_in_exponent_form_reaches_the_check(tmp_path, shift):
    low, high = skewed(tmp_path / "low.txt"), skewed(tmp_path / "high.txt")
    assert failure("slope", "--low", low, "--high", high, *shift, "--ui", UI, "--preamble", PREAMBLE,
                   "--bits", 127, "--vdd", VDD) == "measure: --shift must be a positive current in amperes, not -5e-07"


@pytest.mark.parametrize("shift", [["--shift", "5e-07"], ["--shift=5e-07"]], ids=["separate", "joined"])
def test_slope_positive_shift_in_exponent_form(tmp_path, capsys, shift):
    low, high = skewed(tmp_path / "low.txt"), skewed(tmp_path / "high.txt", on=0.1 * UI)
    assert slope(capsys, low, high, *shift)["pwd_per_ua_pct"] == pytest.approx(10, abs=1e-6)


def test_slope_command_line_takes_a_negative_shift(tmp_path):
    low, high = skewed(tmp_path / "low.txt"), skewed(tmp_path / "high.txt")
    done = subprocess.run([sys.executable, "-m", "lacrxsizer.measure", "slope", "--shift", "-5e-07", "--low", str(low),
                           "--high", str(high), "--ui", "1e-9", "--preamble", "16", "--bits", "127", "--vdd", "1.8"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == "measure: --shift must be a positive current in amperes, not -5e-07\n"


def test_negative_delay_in_exponent_form_reaches_the_check(tmp_path):
    path = write_prbs(tmp_path / "w.txt", output())
    assert "--delay must not be negative" in prbs_failure(path, "--vdd", VDD, "--delay", "-1e-09")


def test_slope_refuses_one_file_for_both_runs(tmp_path):
    low = skewed(tmp_path / "low.txt")
    assert "--low and --high both name" in slope_failure(low, tmp_path / "." / "low.txt")


@pytest.mark.parametrize("missing", ["low", "high"])
def test_slope_missing_file_fails(tmp_path, missing):
    paths = {"low": tmp_path / "low.txt", "high": tmp_path / "high.txt"}
    skewed(paths["high" if missing == "low" else "low"])
    assert f"waveform file {paths[missing]} not found" in slope_failure(paths["low"], paths["high"])


@pytest.mark.parametrize("text, problem", [
    ("time v(dout) i(vidd)\n0 0 0\n1e-9 0.9x 0\n", "line 3: cannot parse '0.9x'"),
    ("time v(out)\n0 0\n1e-9 0\n", "no column v(dout)"),
    ("time v(dout)\n0 0\n", "has only one data row"),
])
@pytest.mark.parametrize("garbled", ["low", "high"])
def test_slope_garbled_file_fails(tmp_path, text, problem, garbled):
    paths = {"low": skewed(tmp_path / "low.txt"), "high": skewed(tmp_path / "high.txt")}
    paths[garbled].write_text(text)
    assert problem in slope_failure(paths["low"], paths["high"])


@pytest.mark.parametrize("faulty", ["low", "high"])
def test_slope_lost_edge_fails(tmp_path, faulty):
    paths = {"low": skewed(tmp_path / "low.txt"), "high": skewed(tmp_path / "high.txt")}
    skewed(paths[faulty], received=flipped(13))
    message = slope_failure(paths["low"], paths["high"])
    assert message.endswith(f"{paths[faulty]}: v(dout) lost 2 of the 64 measured edges")


@pytest.mark.parametrize("faulty", ["low", "high"])
def test_slope_bit_error_fails(tmp_path, faulty):
    # the flipped bit sits inside a run of ones, so every measured edge is still found
    paths = {"low": skewed(tmp_path / "low.txt"), "high": skewed(tmp_path / "high.txt")}
    skewed(paths[faulty], received=flipped(3))
    assert slope_failure(paths["low"], paths["high"]).endswith(f"{paths[faulty]}: 1 bit errors in the measured bits")


def test_slope_single_pole_receiver(tmp_path, capsys):
    tau, peak, threshold, ui = 0.4e-9, 20e-6, 5e-6, 4e-9
    paths = []
    for name, level in (("low", threshold - SHIFT), ("high", threshold + SHIFT)):
        points = single_pole(tau, peak, level, ui)
        paths.append(write_prbs(tmp_path / f"{name}.txt", points, end=points[-1][0]))
    figures = slope(capsys, *paths, "--shift", SHIFT, ui=ui)

    # t_on - t_off = tau ln(I_th / (Ipk - I_th)), so its slope is tau (1 / (Ipk - I_th) + 1 / I_th)
    per_ampere = tau * (1 / (peak - threshold) + 1 / threshold)
    assert figures["pwd_per_ua_ps"] == pytest.approx(per_ampere * 1e-6 * 1e12, rel=0.02)
    assert figures["pwd_per_ua_pct"] == pytest.approx(per_ampere * 1e-6 / ui * 100, rel=0.02)
    for name, level in (("low", threshold - SHIFT), ("high", threshold + SHIFT)):
        signed = tau * math.log(level / (peak - level)) / ui * 100
        assert figures[f"pwd_signed_{name}_pct"] == pytest.approx(signed, abs=0.05)


# COMMAND LINE AND BAD INPUT

def test_columns_by_name(tmp_path, capsys):
    path = write_prbs(tmp_path / "w.txt", output(), supply_current({PREAMBLE + 9: 0.9e-3}),
                      names=("TIME", "I(VIDD)", "V(DOUT)"))
    figures = prbs(capsys, path)
    assert figures["errors"] == 0 and figures["idd_ma"] == pytest.approx(0.9)


def test_environment_sets_folder_and_supply(tmp_path, capsys, monkeypatch):
    write_prbs(tmp_path / "w.txt", output())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = run(capsys, "prbs", "--wave", "w.txt", "--ui", UI, "--preamble", PREAMBLE, "--bits", 127)
    assert list(figures) == ["errors", "pwd_pct", "jitter_pp_ps", "idd_ma", "delay_ns"]
    assert figures["errors"] == 0


def test_vdd_sets_mid_swing(tmp_path, capsys):
    path = write_prbs(tmp_path / "w.txt", output())
    assert prbs_failure(path, "--vdd", "-1").endswith("is not a positive number")
    figures = run(capsys, "prbs", "--wave", path, "--ui", UI, "--preamble", PREAMBLE, "--bits", 127,
                  "--vdd", 3.7)
    assert figures["errors"] == 64 and figures["pwd_pct"] == 100


@pytest.mark.parametrize("text, problem", [
    (None, "not found"),
    ("", "is empty"),
    ("\n  \n", "is empty"),
    ("time v(dout) i(vidd)\n", "has no data rows"),
    ("time v(dout) i(vidd)\n0 0 0\n", "has only one data row"),
    ("time v(dout) i(vidd)\n0 0 0\n1e-9 0.9x 0\n", "line 3: cannot parse '0.9x'"),
    ("time v(dout) i(vidd)\n0 0 0\n1e-9 nan 0\n", "line 3: cannot parse 'nan'"),
    ("time v(dout) i(vidd)\n0 0 0\n1e-9 0\n", "line 3: 2 fields, header has 3"),
    ("0 0 0\n1e-9 0 0\n", "no header line"),
    ("time v(dout)\n0 0\n1e-9 0\n", "no column i(vidd)"),
    ("time i(vidd)\n0 0\n1e-9 0\n", "no column v(dout)"),
    ("v(dout) i(vidd)\n0 0\n1e-9 0\n", "no column time"),
    ("time v(dout) i(vidd)\n1e-9 0 0\n0 0 0\n", "not monotonic"),
])
def test_bad_waveform_fails(tmp_path, text, problem):
    path = tmp_path / "w.txt"
    if text is not None:
        path.write_text(text)
    assert problem in prbs_failure(path, "--vdd", VDD)


def test_binary_waveform_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_bytes(b"\xff\xfe\x00\x81garbage")
    assert "cannot read waveform file" in prbs_failure(path, "--vdd", VDD)


def test_threshold_bad_inputs(tmp_path):
    path = write_wave(tmp_path / "t.txt", ["i-sweep", "v(out)"], [(0, 0), (1e-6, VDD)])
    assert "no column v(dout)" in failure("thresh", "--wave", path, "--vdd", VDD)
    assert "not found" in failure("thresh", "--wave", tmp_path / "none.txt", "--vdd", VDD)


def test_missing_supply_fails(tmp_path):
    path = write_prbs(tmp_path / "w.txt", output())
    assert "no supply voltage" in prbs_failure(path)
    assert "no supply voltage" in failure("thresh", "--wave", path)


@pytest.mark.parametrize("argv, problem", [
    (["prbs", "--wave", "w.txt", "--preamble", "16", "--bits", "127"], "--ui"),
    (["prbs", "--wave", "w.txt", "--ui", "1n", "--preamble", "16", "--bits", "127"], "invalid float"),
    (["prbs", "--wave", "w.txt", "--ui", "1e-9", "--preamble", "16", "--bits", "128", "--vdd", "1.8"],
     "--bits must be 1 to 127"),
    (["prbs", "--wave", "w.txt", "--ui", "50e-12", "--preamble", "16", "--bits", "127", "--vdd", "1.8"],
     "--ui must exceed"),
    (["eye", "--wave", "w.txt"], "invalid choice"),
    ([], "required"),
])
def test_bad_command_line_fails(tmp_path, monkeypatch, argv, problem):
    write_prbs(tmp_path / "w.txt", output())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert problem in failure(*argv)


def test_module_entry_point(tmp_path):
    write_prbs(tmp_path / "w.txt", output())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    command = [sys.executable, "-m", "lacrxsizer.measure", "prbs", "--wave", "w.txt", "--ui", "1e-9",
               "--preamble", "16", "--bits", "127"]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["errors", "pwd_pct", "jitter_pp_ps", "idd_ma",
                                                        "delay_ns"]
    assert all(re.fullmatch(r"\w+ = \d+(\.\d+)?(e[-+]\d+)?", line) for line in lines)
    assert lines[0] == "errors = 0" and lines[3] == "idd_ma = 0.5" and lines[4] == "delay_ns = 0.3"

    done = subprocess.run(command[:5] + ["x.txt"] + command[6:], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr.splitlines() == [f"measure: waveform file {tmp_path / 'x.txt'} not found"]
