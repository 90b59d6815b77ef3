import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path
from statistics import fmean
from xml.sax.saxutils import escape

from lacrxsizer.files import write_atomic
from lacrxsizer.measure import MeasureError, column, latencies, read_wave

UI = 2e-9
DELAY = 1e-9
PREAMBLE = 16
MID = 0.9  # vdd/2 at tt
AGREEMENT = 1e-6  # % UI, signed PWD against post.log
LIMIT = 15.0  # % UI, pwd_mc
FOLDER = re.compile(r"tt_sample_([0-9]+)")
COLUMNS = ["sample", "ith_ua", "pwd_pct", "pwd_signed_pct"]


class SampleError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise SampleError(message)


# COLLECT

def sample_folders(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        raise SampleError(f"{folder} is not a folder")
    found = {}
    for entry in folder.iterdir():
        match = FOLDER.fullmatch(entry.name)
        if match and entry.is_dir():
            found[int(match[1])] = entry
    return found


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise SampleError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SampleError(f"cannot read {path}: {error}") from None


def figure(path, name):
    text = read_text(path)
    values = []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [name, "="]:
            if len(words) != 3 or not is_number(words[2]):
                raise SampleError(f"{path}: cannot read '{line.strip()}'")
            values.append(float(words[2]))
    if len(values) != 1:
        raise SampleError(f"{path}: expected one {name} line, found {len(values)}")
    return values[0]


def is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def signed_pwd(path):
    try:
        wave = read_wave(path)
        times = column(wave, "time", path)
        dout = column(wave, "v(dout)", path)
        rising, falling = latencies(times, dout, UI, DELAY, MID, PREAMBLE)
    except MeasureError as error:
        raise SampleError(str(error)) from None
    missed = (rising + falling).count(None)
    if missed or not rising or not falling:
        raise SampleError(f"{path}: {missed} of {len(rising) + len(falling)} edges have no crossing")
    return (fmean(rising) - fmean(falling)) / UI * 100


def collect(spec):
    thresh, prbs = sample_folders(spec, "thresh"), sample_folders(spec, "prbs")
    if not thresh and not prbs:
        raise SampleError(f"{spec} has no tt_sample_N folders under thresh or prbs")
    if thresh.keys() != prbs.keys():
        only = sorted(thresh.keys() ^ prbs.keys())
        raise SampleError(f"samples {', '.join(map(str, only))} are not in both thresh and prbs")
    numbers = sorted(thresh)
    if numbers != list(range(1, len(numbers) + 1)):
        missing = sorted(set(range(1, numbers[-1] + 1)) - set(numbers))
        raise SampleError(f"sample numbers {numbers[0]} to {numbers[-1]} do not run from 1 without gaps "
                          f"(missing {', '.join(map(str, missing)) or 'none'})")

    rows = []
    for n in numbers:
        ith = figure(thresh[n] / "post.log", "ith_ua")
        pwd = figure(prbs[n] / "post.log", "pwd_pct")
        signed = signed_pwd(prbs[n] / "prbs.dat")
        if abs(abs(signed) - pwd) > AGREEMENT:
            raise SampleError(f"sample {n}: signed PWD {signed:.9g} % UI from prbs.dat does not match "
                              f"pwd_pct = {pwd:.9g} in post.log")
        rows.append({"sample": n, "ith_ua": ith, "pwd_pct": pwd, "pwd_signed_pct": signed})
    return rows


def table(rows):
    text = io.StringIO()
    writer = csv.writer(text, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row["sample"]] + [f"{row[key]:.10g}" for key in COLUMNS[1:]])
    return text.getvalue()


def write(path, text):
    write_atomic(path, text)


# PLOT

def read_table(path):
    text = read_text(path)
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise SampleError(f"{path}: the header must read {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(COLUMNS) or not all(is_number(field) for field in fields):
            raise SampleError(f"{path}:{number}: cannot read '{','.join(fields)}'")
        rows.append(dict(zip(COLUMNS, map(float, fields))))
    if not rows:
        raise SampleError(f"{path} has no samples")
    return rows


def ticks(low, high, count=6):
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(magnitude * m for m in (1, 2, 5, 10) if magnitude * m >= raw)
    first = math.floor(low / step) * step
    last = math.ceil(high / step) * step
    values = [first + k * step for k in range(round((last - first) / step) + 1)]
    return values, step


def label(value, step):
    digits = max(0, -math.floor(math.log10(step) + 1e-9))
    return f"{0.0 if abs(value) < step / 2 else value:.{digits}f}"


MARKERS = ["circle", "square", "triangle", "diamond", "cross"]
COLOURS = ["#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d35400"]


def marker(kind, x, y, colour, size=4.0):
    if kind == "circle":
        return f'<circle class="marker" cx="{x:.2f}" cy="{y:.2f}" r="{size:.1f}" fill="none" stroke="{colour}"/>'
    if kind == "square":
        return (f'<rect class="marker" x="{x - size:.2f}" y="{y - size:.2f}" width="{2 * size:.1f}" '
                f'height="{2 * size:.1f}" fill="none" stroke="{colour}"/>')
    if kind == "triangle":
        points = [(x, y - size * 1.2), (x - size * 1.1, y + size * 0.8), (x + size * 1.1, y + size * 0.8)]
    elif kind == "diamond":
        points = [(x, y - size * 1.3), (x + size, y), (x, y + size * 1.3), (x - size, y)]
    else:
        return (f'<path class="marker" d="M{x - size:.2f},{y - size:.2f} L{x + size:.2f},{y + size:.2f} '
                f'M{x - size:.2f},{y + size:.2f} L{x + size:.2f},{y - size:.2f}" stroke="{colour}"/>')
    coordinates = " ".join(f"{px:.2f},{py:.2f}" for px, py in points)
    return f'<polygon class="marker" points="{coordinates}" fill="none" stroke="{colour}"/>'


def svg(sets):
    if len(sets) > len(MARKERS):
        raise SampleError(f"at most {len(MARKERS)} sets can be told apart, {len(sets)} were given")
    points = []
    for name, rows in sets:
        mean = fmean(row["ith_ua"] for row in rows)
        points.append((name, [(row["ith_ua"] - mean, row["pwd_signed_pct"]) for row in rows]))

    xs = [x for _, found in points for x, _ in found]
    ys = [y for _, found in points for _, y in found] + [LIMIT, -LIMIT]
    span = max(abs(x) for x in xs) or 1.0
    xticks, xstep = ticks(-span * 1.05, span * 1.05)
    yticks, ystep = ticks(min(ys) - 2, max(ys) + 2)

    width, height = 720, 480
    left, right, top, bottom = 70, 180, 30, 60
    plot_width, plot_height = width - left - right, height - top - bottom

    def px(x):
        return left + (x - xticks[0]) / (xticks[-1] - xticks[0]) * plot_width

    def py(y):
        return top + (yticks[-1] - y) / (yticks[-1] - yticks[0]) * plot_height

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
           f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
           f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>']

    # axes and ticks
    out.append(f'<rect x="{left}" y="{top}" width="{plot_width}" height="{plot_height}" fill="none" stroke="black"/>')
    for x in xticks:
        out.append(f'<line x1="{px(x):.2f}" y1="{top + plot_height}" x2="{px(x):.2f}" y2="{top + plot_height + 5}" '
                   f'stroke="black"/>')
        out.append(f'<text x="{px(x):.2f}" y="{top + plot_height + 18}" text-anchor="middle">{label(x, xstep)}</text>')
    for y in yticks:
        out.append(f'<line x1="{left - 5}" y1="{py(y):.2f}" x2="{left}" y2="{py(y):.2f}" stroke="black"/>')
        out.append(f'<text x="{left - 8}" y="{py(y) + 4:.2f}" text-anchor="end">{label(y, ystep)}</text>')
    out.append(f'<text x="{left + plot_width / 2:.1f}" y="{height - 15}" text-anchor="middle">'
               f'threshold offset from the set mean (uA)</text>')
    out.append(f'<text x="18" y="{top + plot_height / 2:.1f}" text-anchor="middle" '
               f'transform="rotate(-90 18 {top + plot_height / 2:.1f})">signed PWD (% UI)</text>')
    out.append(f'<line x1="{left}" y1="{py(0):.2f}" x2="{left + plot_width}" y2="{py(0):.2f}" stroke="#bbbbbb"/>')
    out.append(f'<line x1="{px(0):.2f}" y1="{top}" x2="{px(0):.2f}" y2="{top + plot_height}" stroke="#bbbbbb"/>')

    # limits
    for limit in (LIMIT, -LIMIT):
        out.append(f'<line class="limit" x1="{left}" y1="{py(limit):.2f}" x2="{left + plot_width}" '
                   f'y2="{py(limit):.2f}" stroke="black" stroke-dasharray="6,4"/>')
    out.append(f'<text x="{left + plot_width - 4}" y="{py(LIMIT) - 5:.2f}" text-anchor="end">'
               f'pwd_mc limit, +-{LIMIT:g} % UI</text>')

    # samples and legend
    for n, (name, found) in enumerate(points):
        out += [marker(MARKERS[n], px(x), py(y), COLOURS[n]) for x, y in found]
        ly = top + 12 + 20 * n
        lx = left + plot_width + 20
        out.append(marker(MARKERS[n], lx, ly, COLOURS[n]).replace('class="marker"', 'class="legend"'))
        out.append(f'<text x="{lx + 12}" y="{ly + 4}">{escape(name)} ({len(found)})</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


def dataset(argument):
    path, colon, name = argument.rpartition(":")
    if not colon or not path or not name:
        raise SampleError(f"'{argument}' is not FILE.csv:LABEL")
    return name, read_table(Path(path))


# COMMAND LINE

def main(argv=None):
    parser = Parser(prog="python3 -m lacrxsizer.samples")
    modes = parser.add_subparsers(dest="mode", required=True)
    gather = modes.add_parser("collect")
    gather.add_argument("spec", type=Path)
    gather.add_argument("--out", type=Path, required=True)
    draw = modes.add_parser("plot")
    draw.add_argument("sets", nargs="+")
    draw.add_argument("--out", type=Path, required=True)
    try:
        arguments = parser.parse_args(argv)
        if arguments.mode == "collect":
            rows = collect(arguments.spec)
            write(arguments.out, table(rows))
            print(f"{len(rows)} samples written to {arguments.out}")
        else:
            write(arguments.out, svg([dataset(argument) for argument in arguments.sets]))
            print(f"{len(arguments.sets)} sets plotted to {arguments.out}")
    except SampleError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
