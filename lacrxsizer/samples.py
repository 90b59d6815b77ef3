import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from statistics import fmean

from lacrxsizer import plots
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


MARKERS = ("o", "s", "^", "D", "v")
COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#d35400")
FORMATS = ("svg", "png")


@dataclass(frozen=True)
class Series:
    name: str
    offset_ua: tuple  # threshold from the mean of its own set
    pwd_pct: tuple  # signed, % UI


def plot_series(sets):
    if len(sets) > len(MARKERS):
        raise SampleError(f"at most {len(MARKERS)} sets can be told apart, {len(sets)} were given")
    series = []
    for name, rows in sets:
        mean = fmean(row["ith_ua"] for row in rows)
        series.append(Series(name, tuple(row["ith_ua"] - mean for row in rows),
                             tuple(row["pwd_signed_pct"] for row in rows)))
    return series, (LIMIT, -LIMIT)


def draw(series, limits):
    figure, axes = plots.pyplot().subplots(figsize=(7.2, 4.8), layout="constrained")
    axes.axhline(0, color="#bbbbbb", linewidth=0.8, gid="zero_pwd")
    axes.axvline(0, color="#bbbbbb", linewidth=0.8, gid="zero_offset")
    for n, limit in enumerate(limits):
        axes.axhline(limit, color="black", linestyle="--", linewidth=1, gid=f"limit_{n + 1}",
                     label=f"pwd_mc limit, +-{abs(limit):g} % UI" if n == 0 else "_nolegend_")
    for n, item in enumerate(series):
        axes.scatter(item.offset_ua, item.pwd_pct, marker=MARKERS[n], facecolors="none", edgecolors=COLOURS[n],
                     gid=f"set_{n + 1}", label=f"{item.name} ({len(item.pwd_pct)})")

    span = max((abs(x) for item in series for x in item.offset_ua), default=0.0) or 1.0
    axes.set_xlim(-1.1 * span, 1.1 * span)
    axes.set_xlabel("threshold offset from the set mean (uA)")
    axes.set_ylabel("signed PWD (% UI)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1), borderaxespad=0, fontsize=9)
    return figure


def image_format(path):
    kind = path.suffix[1:].lower()
    if kind not in FORMATS:
        raise SampleError(f"{path}: the plot is written as {' or '.join('.' + name for name in FORMATS)}")
    return kind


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
    plotting = modes.add_parser("plot")
    plotting.add_argument("sets", nargs="+")
    plotting.add_argument("--out", type=Path, required=True)
    try:
        arguments = parser.parse_args(argv)
        if arguments.mode == "collect":
            rows = collect(arguments.spec)
            write_atomic(arguments.out, table(rows))
            print(f"{len(rows)} samples written to {arguments.out}")
        else:
            if not plots.available():
                raise SampleError(f"plot needs matplotlib; {plots.INSTALL}")
            kind = image_format(arguments.out)
            figure = draw(*plot_series([dataset(argument) for argument in arguments.sets]))
            write_atomic(arguments.out, plots.image(figure, kind))
            print(f"{len(arguments.sets)} sets plotted to {arguments.out}")
    except SampleError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
