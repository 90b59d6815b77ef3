import argparse
import bisect
import math
import os
import sys
from pathlib import Path
from statistics import fmean

PERIOD = 127
EDGE = 100e-12  # photocurrent ramp
SIGNED = {"pwd_per_ua_pct", "pwd_per_ua_ps", "pwd_signed_low_pct", "pwd_signed_high_pct"}


class MeasureError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


# STIMULUS

def prbs7():
    state = 0x7F
    bits = []
    for _ in range(PERIOD):
        bits.append(state >> 6)  # MSB out
        feedback = ((state >> 6) ^ (state >> 5)) & 1  # x^7 + x^6 + 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pattern(preamble=16):
    period = prbs7()
    return [period[(k - preamble) % PERIOD] for k in range(preamble + PERIOD)]


def pwl_points(bits, ui, delay, high, edge=EDGE):
    if not 0 < edge < ui or delay < 0:
        raise ValueError("need 0 < edge < ui and delay >= 0")
    points = [(0.0, high * bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = delay + k * ui
            points += [(start, high * bits[k - 1]), (start + edge, high * bits[k])]
    return points


# WAVEFORM FILES

def read_wave(path):
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"waveform file {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read waveform file {path}: {error}") from None
    lines = [(n, line.split()) for n, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"waveform file {path} is empty")

    names = [name.lower() for name in lines[0][1]]
    if any(is_number(name) for name in names):
        raise MeasureError(f"{path} has no header line of column names (set wr_vecnames)")
    columns = [[] for _ in names]
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
        for column, field in zip(columns, fields):
            if not is_number(field):
                raise MeasureError(f"{path} line {number}: cannot parse '{field}' as a number")
            column.append(float(field))
    if not columns[0]:
        raise MeasureError(f"{path} has no data rows")
    if len(columns[0]) == 1:
        raise MeasureError(f"{path} has only one data row")
    return names, columns


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def column(wave, name, path):
    names, columns = wave
    if name not in names:
        raise MeasureError(f"{path} has no column {name} (it has {' '.join(names)})")
    return columns[names.index(name)]


def transient(path, *names):
    wave = read_wave(path)
    times = column(wave, "time", path)
    if any(t1 < t0 for t0, t1 in zip(times, times[1:])):
        raise MeasureError(f"time in {path} is not monotonic")
    return times, *(column(wave, name, path) for name in names)


# WAVEFORM ARITHMETIC

def sample(times, values, t):
    if not times[0] <= t <= times[-1]:
        raise MeasureError(f"the waveform ({times[0]:g} s to {times[-1]:g} s) does not reach {t:g} s")
    i = min(bisect.bisect_right(times, t), len(times) - 1)
    if times[i] == times[i - 1]:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (t - times[i - 1]) / (times[i] - times[i - 1])


def side(value, level):
    return (value > level) - (value < level)


def passages(values, level, first=0, end=None):
    # A crossing goes from strictly one side of the level to the other. An output that rests
    # on the level crosses when it leaves for the side it did not come from, so a touch that
    # returns is no crossing. Samples before the first segment still set the side it came from.
    held = 0
    for j in range(first - 1, -1, -1):
        if values[j] != level:
            held = side(values[j], level)
            break

    last = len(values) - 1 if end is None else min(end, len(values) - 1)
    for i in range(first, last):
        if values[i] != level:
            held = side(values[i], level)
        after = side(values[i + 1], level)
        if after and after != held:
            yield i, after > 0


def passage_time(times, values, level, i):
    v0, v1 = values[i], values[i + 1]
    return times[i] + (level - v0) / (v1 - v0) * (times[i + 1] - times[i])


def crossing(times, values, level, rising, start, stop):
    first = max(bisect.bisect_right(times, start) - 1, 0)
    for i, upward in passages(values, level, first, bisect.bisect_right(times, stop)):
        if upward != rising:
            continue
        t = passage_time(times, values, level, i)
        if t > stop:
            break
        if t >= start:
            return t
    return None


def window_mean(times, values, start, stop):
    inside = range(bisect.bisect_left(times, start), bisect.bisect_right(times, stop))
    points = [(start, sample(times, values, start))]
    points += [(times[i], values[i]) for i in inside]
    points.append((stop, sample(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


# FIGURES

def latencies(times, dout, ui, delay, mid, preamble=16, measured=PERIOD):
    bits = pattern(preamble)
    changes = [k for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    rising, falling = [], []
    for n, k in enumerate(changes):
        if not preamble <= k < preamble + measured:
            continue

        # window runs to the next edge, or to the pattern end for the last one
        following = changes[n + 1] if n + 1 < len(changes) else len(bits)
        start = delay + k * ui + EDGE / 2
        stop = delay + following * ui + EDGE / 2 + ui / 2
        found = crossing(times, dout, mid, bits[k] == 1, start, stop)
        (rising if bits[k] else falling).append(None if found is None else found - start)
    return rising, falling


def bit_errors(times, dout, ui, delay, mid, latency, preamble=16, measured=PERIOD):
    bits = pattern(preamble)
    errors = 0
    for k in range(preamble, preamble + measured):
        level = sample(times, dout, delay + (k + 0.5) * ui + EDGE / 2 + latency)
        errors += int(level > mid) != bits[k]
    return errors


def prbs_figures(times, dout, idd, ui, delay, vdd, preamble=16, measured=PERIOD):
    mid = vdd / 2
    rising, falling = latencies(times, dout, ui, delay, mid, preamble, measured)
    if not rising or not falling:
        raise MeasureError(f"the measured bits need both a light-on and a light-off edge, but bits {preamble} "
                           f"to {preamble + measured - 1} have {len(rising)} light-on and {len(falling)} "
                           "light-off edges")

    # latency and its spread
    found = [t for t in rising + falling if t is not None]
    if len(found) == len(rising) + len(falling):
        latency = (fmean(rising) + fmean(falling)) / 2
        pwd = abs(fmean(rising) - fmean(falling)) / ui * 100
        jitter = max(max(rising) - min(rising), max(falling) - min(falling))
    else:
        latency = fmean(found) if found else ui / 2
        pwd = 100.0
        jitter = ui

    errors = bit_errors(times, dout, ui, delay, mid, latency, preamble, measured)

    # supply current
    windows = [window_mean(times, idd, delay + k * ui, delay + (k + 1) * ui)
               for k in range(preamble, preamble + measured)]

    return {
        "errors": errors,
        "pwd_pct": pwd,
        "jitter_pp_ps": jitter * 1e12,
        "idd_ma": max(windows) * 1e3,
        "delay_ns": (latency if found else ui) * 1e9,
    }


def edge_skew(path, times, dout, ui, delay, mid, preamble=16, measured=PERIOD):
    rising, falling = latencies(times, dout, ui, delay, mid, preamble, measured)
    if not rising or not falling:
        raise MeasureError(f"{path}: the measured bits need both a light-on and a light-off edge, but bits "
                           f"{preamble} to {preamble + measured - 1} have {len(rising)} light-on and "
                           f"{len(falling)} light-off edges")
    lost = (rising + falling).count(None)
    if lost:
        raise MeasureError(f"{path}: v(dout) lost {lost} of the {len(rising) + len(falling)} measured edges")
    skew = fmean(rising) - fmean(falling)

    latency = (fmean(rising) + fmean(falling)) / 2
    errors = bit_errors(times, dout, ui, delay, mid, latency, preamble, measured)
    if errors:
        raise MeasureError(f"{path}: {errors} bit errors in the measured bits")
    return skew


def slope_figures(low, high, shift, ui):
    # Positive when a higher threshold delays the light-on edges against the light-off
    # edges, which is the sign of the channel at tt.
    per_ua = (high - low) / (2 * shift * 1e6)
    return {
        "pwd_per_ua_pct": per_ua / ui * 100,
        "pwd_per_ua_ps": per_ua * 1e12,
        "pwd_signed_low_pct": low / ui * 100,
        "pwd_signed_high_pct": high / ui * 100,
    }


def threshold(current, dout, mid):
    found = next(passages(dout, mid), None)
    if found is None:
        raise MeasureError(f"v(dout) never crosses vdd/2 = {mid:g} V in the sweep "
                           f"from {current[0]:g} A to {current[-1]:g} A")
    return passage_time(current, dout, mid, found[0])


# COMMAND LINE

def supply(args):
    text = os.environ.get("SIGNOFF_VDD") if args.vdd is None else args.vdd
    if text is None:
        raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    if not is_number(text) or float(text) <= 0:
        raise MeasureError(f"supply voltage '{text}' is not a positive number")
    return float(text)


def check_grid(args):
    if not (math.isfinite(args.ui) and args.ui > EDGE and math.isfinite(args.delay) and args.delay >= 0):
        raise MeasureError(f"--ui must exceed {EDGE:g} s and --delay must not be negative")
    if args.preamble < 0 or not 1 <= args.bits <= PERIOD:
        raise MeasureError(f"--preamble must not be negative and --bits must be 1 to {PERIOD}")


def joined_numbers(argv):
    # argparse reads a word such as -5e-07 as an option, because its test for a negative number
    # has no exponent form. A numeric word is therefore joined to the option before it.
    words = []
    for word in argv:
        if words and words[-1].startswith("--") and "=" not in words[-1] and word.startswith("-") and is_float(word):
            words[-1] += "=" + word
        else:
            words.append(word)
    return words


def is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def measure(argv):
    parser = Parser(prog="python3 -m lacrxsizer.measure")
    modes = parser.add_subparsers(dest="mode", required=True)
    prbs = modes.add_parser("prbs")
    prbs.add_argument("--wave", required=True)
    slope = modes.add_parser("slope")
    slope.add_argument("--low", required=True)
    slope.add_argument("--high", required=True)
    slope.add_argument("--shift", type=float, required=True)
    for mode in (prbs, slope):
        mode.add_argument("--ui", type=float, required=True)
        mode.add_argument("--preamble", type=int, required=True)
        mode.add_argument("--bits", type=int, required=True)
        mode.add_argument("--delay", type=float, default=0.0)
        mode.add_argument("--vdd")
    thresh = modes.add_parser("thresh")
    thresh.add_argument("--wave", required=True)
    thresh.add_argument("--vdd")
    args = parser.parse_args(joined_numbers(sys.argv[1:] if argv is None else argv))

    vdd = supply(args)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    if args.mode == "thresh":
        path = folder / args.wave
        wave = read_wave(path)
        return {"ith_ua": threshold(wave[1][0], column(wave, "v(dout)", path), vdd / 2) * 1e6}

    check_grid(args)
    if args.mode == "prbs":
        path = folder / args.wave
        times, dout, idd = transient(path, "v(dout)", "i(vidd)")
        return prbs_figures(times, dout, idd, args.ui, args.delay, vdd, args.preamble, args.bits)

    if not (math.isfinite(args.shift) and args.shift > 0):
        raise MeasureError(f"--shift must be a positive current in amperes, not {args.shift:g}")
    low, high = folder / args.low, folder / args.high
    if low.resolve() == high.resolve():
        raise MeasureError(f"--low and --high both name {low}")
    skews = []
    for path in (low, high):
        times, dout = transient(path, "v(dout)")
        skews.append(edge_skew(path, times, dout, args.ui, args.delay, vdd / 2, args.preamble, args.bits))
    return slope_figures(*skews, args.shift, args.ui)


def main(argv=None):
    try:
        figures = measure(argv)
        for name, value in figures.items():
            if value < 0 and name not in SIGNED:
                raise MeasureError(f"{name} came out negative ({value:g})")
    except MeasureError as error:
        sys.exit(f"measure: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
