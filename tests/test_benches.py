import re
from pathlib import Path

import pytest

from lacrxsizer import benches
from lacrxsizer.measure import pattern

ROOT = Path(__file__).resolve().parent.parent


def test_committed_benches_equal_fresh_ones():
    for name, text in benches.decks().items():
        assert (ROOT / 'benches' / name).read_text() == text, name


def test_every_bench_has_the_package_and_detector_parameters():
    for name, text in benches.decks().items():
        assert 'rlead_vdd vpkg vlead 0.2\nllead_vdd vlead vddc 2.5n\n' in text, name
        assert 'rlead_vss 0 glead 0.2\nllead_vss glead vssc 2.5n\n' in text, name
        assert 'cpkg vddc vssc 1p\n' in text, name
        assert '.param cdet=0 cdet_ref=0\n' in text, name
        assert 'cload dout vssc 50f\n' in text, name
        assert text.startswith('* '), name


def light_edges(text):
    body = text.split('iph pd vssc pwl(')[1].split(')')[0].replace('+', ' ').split()
    values = [(float(t[:-1]) * 1e-9, float(i[:-1]) * 1e-6) for t, i in zip(body[::2], body[1::2])]
    return values


def test_prbs_light_follows_the_pattern():
    points = light_edges(benches.decks()['prbs.spice'])
    bits = pattern(16)

    # hand check of the first edges: the preamble starts 0 1 1 1 0, so light turns on at
    # 1 ns + 2 ns and off at 1 ns + 4 x 2 ns, each over 100 ps
    assert bits[:5] == [0, 1, 1, 1, 0]
    flat = [value for point in points[:5] for value in point]
    assert flat == pytest.approx([0, 0, 3e-9, 0, 3.1e-9, 20e-6, 9e-9, 20e-6, 9.1e-9, 0], abs=1e-15)
    changes = sum(1 for k in range(1, len(bits)) if bits[k] != bits[k - 1])
    assert len(points) == 1 + 2 * changes


def test_rates_and_peaks():
    decks = benches.decks()
    assert max(i for _, i in light_edges(decks['prbs10u.spice'])) == pytest.approx(10e-6)
    edges800 = light_edges(decks['prbs800.spice'])
    assert edges800[1][0] == pytest.approx(1e-9 + 1.25e-9)
    stop = float(re.search(r'tran 50p ([\d.]+)n', decks['prbs.spice']).group(1)) * 1e-9
    assert stop >= 1e-9 + (16 + 127 + 1) * 2e-9


def test_threshold_ramp_reaches_the_peak():
    text = benches.decks()['thresh.spice']
    assert 'iph pd phot pwl(0 0 5n 0 2005n 20u)' in text
    assert 'setscale photocurrent' in text


def test_slope_runs_both_shifts_on_the_prbs_light():
    decks = benches.decks()
    text = decks['slope.spice']
    assert light_edges(text) == light_edges(decks['prbs.spice'])
    assert '.param shift=-0.5u\nishift pd_ref vssc {shift}\n' in text

    # low run, then the high one after a reset, each on the prbs transient
    tran = re.search(r'^tran .*\n', decks['prbs.spice'], re.M).group(0)
    control = text.split('.control\n')[1]
    assert control == ('set wr_singlescale\nset wr_vecnames\n'
                       + tran + 'wrdata slope_low.dat v(dout) i(vidd)\n'
                       + 'alterparam shift = 0.5u\nreset\n'
                       + tran + 'wrdata slope_high.dat v(dout) i(vidd)\n'
                       + '.endc\n.end\n')


def test_slope_measure_takes_the_shift_the_deck_applies():
    import tomllib
    config = tomllib.loads((ROOT / 'signoff' / 'sky130.toml').read_text())
    post = next(bench['post'] for bench in config['bench'] if bench['name'] == 'slope')
    shift = re.search(r'--shift (\S+)', post)
    assert shift and float(shift.group(1)) == benches.SHIFT
