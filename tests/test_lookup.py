import hashlib
import io
import json
import math

import numpy as np
import pytest

from lacrxsizer import lookup, tables

GRID = tables.Grid(lengths=(0.5, 1.0), widths=(1.0, 5.0), vds=(0.3, 0.9), vsb=(0.0, 0.3), temps=(-40.0, 85.0),
                   vdd=1.0)


def synthetic(grid=GRID):
    """id = W (1 + VGS)^2 times a factor per temperature, length, VDS and VSB, so gm/ID = 2 / (1 + VGS)."""
    shape = grid.shape()
    gate = grid.vgs
    arrays = {}
    for role in ('nfet', 'pfet'):
        current = np.empty(shape)
        gm = np.empty(shape)
        for n in range(len(grid.temps)):
            for i, width in enumerate(grid.widths):
                for j in range(len(grid.lengths)):
                    for k in range(len(grid.vds)):
                        for m in range(len(grid.vsb)):
                            factor = 1e-6 * width * (1 + j) * (1 + 0.5 * k) * (1 + 0.25 * m) * (1 + 0.125 * n)
                            current[n, i, j, k, m] = factor * (1 + gate) ** 2
                            gm[n, i, j, k, m] = factor * 2 * (1 + gate)
        arrays[f'{role}_id'] = current
        arrays[f'{role}_gm'] = gm
        arrays[f'{role}_gds'] = 0.02 * current + 1e-9
        arrays[f'{role}_gmb'] = 0.2 * gm
        arrays[f'{role}_cgg'] = 1e-15 * (2 + gate) * np.ones(shape)
        arrays[f'{role}_cgov'] = 0.3e-15 * np.ones(shape)
    return arrays


def write(folder, arrays, meta=None, grid=GRID):
    payload = tables.npz_bytes(grid, arrays)
    path = folder / 'tt.npz'
    path.write_bytes(payload)
    meta = meta or {'kit': 'sky130A', 'corner': 'tt',
                    'devices': {'nfet': 'sky130_fd_pr__nfet_01v8', 'pfet': 'sky130_fd_pr__pfet_01v8'},
                    'table': {'file': 'tt.npz', 'sha256': hashlib.sha256(payload).hexdigest()}}
    (folder / 'tt.json').write_text(json.dumps(meta))
    return path


@pytest.fixture
def table(tmp_path):
    return lookup.load(write(tmp_path, synthetic()))


POINT = dict(l=1.0, w=5.0, vds=0.9, vsb=0.3, temp=85.0)


def stored(name):
    # the table keeps float32
    return synthetic()[name].astype(np.float32).astype(float)


# GRID POINTS AND BETWEEN THEM

def test_at_a_grid_point_equals_the_table(table):
    for quantity in lookup.STORED:
        assert table.lookup('nfet', quantity, vgs=0.37, **POINT) == stored(f'nfet_{quantity}')[1, 1, 1, 1, 1, 37]
    assert (table.lookup('pfet', 'id', vgs=0.0, l=0.5, w=1.0, vds=0.3, vsb=0.0, temp=-40.0)
            == stored('pfet_id')[0, 0, 0, 0, 0, 0])


@pytest.mark.parametrize('temp, index', [(-40.0, 0), (85.0, 1)])
def test_each_temperature_reads_its_own_curves(table, temp, index):
    # unequal values at the two temperatures, read in both orders
    point = dict(POINT, temp=temp)
    assert table.lookup('nfet', 'id', vgs=0.5, **point) == stored('nfet_id')[index, 1, 1, 1, 1, 50]


@pytest.mark.parametrize('temp', [27.0, 85.0 + 2e-6, -40.0 - 2e-6])
def test_an_unswept_temperature_fails(table, temp):
    with pytest.raises(lookup.TableLookupError,
                       match=r'temperature .* C is not in the table .*temperatures: -40, 85 C'):
        table.lookup('nfet', 'id', vgs=0.5, **dict(POINT, temp=temp))


def test_a_temperature_within_the_tolerance_is_taken(table):
    assert (table.lookup('nfet', 'id', vgs=0.5, **dict(POINT, temp=85.0 + 0.5e-6))
            == table.lookup('nfet', 'id', vgs=0.5, **POINT))


def test_the_temperature_must_be_given(table):
    with pytest.raises(TypeError, match='temp'):
        table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=5.0, vds=0.9)


def test_derived_quantities_at_a_grid_point(table):
    index = (1, 1, 1, 1, 1, 37)
    gm, current = stored('nfet_gm')[index], stored('nfet_id')[index]
    assert table.lookup('nfet', 'gm_id', vgs=0.37, **POINT) == pytest.approx(2 / 1.37, rel=1e-6)
    assert table.lookup('nfet', 'gm_gds', vgs=0.37, **POINT) == pytest.approx(gm / stored('nfet_gds')[index])
    assert table.lookup('nfet', 'id_w', vgs=0.37, **POINT) == pytest.approx(current / 5.0)
    assert table.lookup('nfet', 'ft', vgs=0.37, **POINT) == pytest.approx(gm / (2 * math.pi * 2.37e-15), rel=1e-6)


def test_between_gate_points_lies_between_the_neighbours(table):
    low, high = stored('nfet_id')[1, 1, 1, 1, 1, 37], stored('nfet_id')[1, 1, 1, 1, 1, 38]
    value = table.lookup('nfet', 'id', vgs=0.3725, **POINT)
    assert low < value < high
    assert value == pytest.approx(low + 0.25 * (high - low))


def test_between_drain_and_bulk_points_lies_between_the_neighbours(table):
    corners = stored('nfet_id')[1, 1, 1, :, :, 50]
    value = table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=5.0, vds=0.6, vsb=0.15, temp=85.0)
    assert corners.min() < value < corners.max()
    # linear in VDS, then in the logarithm between the two bulk points
    assert value == pytest.approx(math.sqrt(corners[:, 0].mean() * corners[:, 1].mean()), rel=1e-12)
    assert (table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=5.0, vds=0.45, vsb=0.0, temp=85.0)
            == pytest.approx(0.75 * corners[0, 0] + 0.25 * corners[1, 0]))


BULK = tables.Grid(lengths=(0.5,), widths=(5.0,), vds=(0.6,), vsb=(0.0, 0.2, 0.4, 0.6, 0.8, 1.0), temps=(27.0,),
                   vdd=1.0)


def bulk_table(folder, exponent):
    """Every stored quantity times exp(exponent(VSB)) along the bulk axis."""
    arrays = synthetic(BULK)
    factor = np.exp(exponent(np.array(BULK.vsb)))[None, None, None, None, :, None]
    for name in arrays:
        arrays[name] = arrays[name][:, :, :, :, :1, :] * factor
    return lookup.load(write(folder, arrays, grid=BULK)), arrays


def cubic(vsb):
    return -2.0 * vsb + 1.5 * vsb ** 2 - 0.8 * vsb ** 3


@pytest.mark.parametrize('vsb', [0.05, 0.3, 0.5, 0.7, 0.95])
def test_a_cubic_in_the_logarithm_is_followed_exactly_between_bulk_points(tmp_path, vsb):
    table, arrays = bulk_table(tmp_path, cubic)
    expected = arrays['nfet_id'][0, 0, 0, 0, 0, 40] * math.exp(cubic(vsb))
    assert table.lookup('nfet', 'id', vgs=0.4, l=0.5, w=5.0, vds=0.6, vsb=vsb, temp=27.0) == pytest.approx(
        expected, rel=1e-6)
    assert table.lookup('nfet', 'gm_id', vgs=0.4, l=0.5, w=5.0, vds=0.6, vsb=vsb, temp=27.0) == pytest.approx(
        2 / 1.4, rel=1e-6)


def test_a_quartic_in_the_logarithm_is_not_followed_exactly(tmp_path):
    # the stencil holds four points, so a fourth-order term shows
    table, arrays = bulk_table(tmp_path, lambda vsb: 40 * vsb ** 4)
    expected = arrays['nfet_id'][0, 0, 0, 0, 0, 40] * math.exp(40 * 0.5 ** 4)
    value = table.lookup('nfet', 'id', vgs=0.4, l=0.5, w=5.0, vds=0.6, vsb=0.5, temp=27.0)
    assert abs(value / expected - 1) > 1e-3


@pytest.mark.parametrize('vsb', [1.0 + 2e-6, -2e-6])
def test_just_past_the_last_bulk_point_fails(tmp_path, vsb):
    table, _ = bulk_table(tmp_path, cubic)
    with pytest.raises(lookup.TableLookupError, match='vsb = .* is outside the table'):
        table.lookup('nfet', 'id', vgs=0.4, l=0.5, w=5.0, vds=0.6, vsb=vsb, temp=27.0)


def test_by_gm_id_at_and_between_grid_points(table):
    assert table.lookup('nfet', 'vgs', gm_id=2 / 1.37, **POINT) == pytest.approx(0.37, abs=1e-6)
    value = table.lookup('nfet', 'vgs', gm_id=2 / 1.375, **POINT)
    assert 0.37 < value < 0.38
    current = table.lookup('nfet', 'id', gm_id=2 / 1.37, **POINT)
    assert current == pytest.approx(stored('nfet_id')[1, 1, 1, 1, 1, 37])


# ONE VGS POINT AT A TIME

@pytest.mark.parametrize('vds, vsb', [(0.9, 0.3), (0.6, 0.3), (0.9, 0.15), (0.45, 0.1)])
@pytest.mark.parametrize('vgs, k', [(0.0, 1), (0.3725, 38), (1.0, 100)])
def test_at_is_log_linear_between_two_points_of_the_curves(table, vgs, k, vds, vsb):
    # on and between drain and bulk points, so both the single bulk row and the interpolated one
    point = dict(l=1.0, w=5.0, vds=vds, vsb=vsb, temp=85.0)
    gate, curves = table.curves('nfet', **point)
    step = (vgs - gate[k - 1]) / (gate[k] - gate[k - 1])
    for quantity in lookup.STORED:
        low, high = curves[quantity][k - 1], curves[quantity][k]
        expected = math.exp((1 - step) * math.log(low) + step * math.log(high))
        assert table.at('nfet', quantity, vgs=vgs, **point) == expected


@pytest.mark.parametrize('drain, edge', [(0.9 + 0.5e-6, 0.9), (0.3 - 0.5e-6, 0.3)])
def test_at_within_the_tolerance_of_a_drain_end_reads_the_end(table, drain, edge):
    point = dict(POINT, vds=drain)
    assert table.at('pfet', 'id', vgs=0.42, **point) == table.at('pfet', 'id', vgs=0.42, **dict(POINT, vds=edge))


@pytest.mark.parametrize('gate, drain, bulk, axis', [(1.0 + 1e-5, 0.9, 0.3, 'vgs'), (-1e-5, 0.9, 0.3, 'vgs'),
                                                     (0.5, 0.9 + 1e-5, 0.3, 'vds'), (0.5, 0.3 - 1e-5, 0.0, 'vds'),
                                                     (0.5, 0.6, 0.3 + 1e-5, 'vsb'), (0.5, 0.6, -1e-5, 'vsb')])
def test_at_just_past_an_axis_fails(table, gate, drain, bulk, axis):
    with pytest.raises(lookup.TableLookupError, match=f'{axis} = .* is outside the table'):
        table.at('nfet', 'id', vgs=gate, l=1.0, w=5.0, vds=drain, vsb=bulk, temp=85.0)


def test_at_names_an_unknown_device_before_a_quantity_it_cannot_read(table):
    with pytest.raises(lookup.TableLookupError, match="no device 'nmos'"):
        table.at('nmos', 'gm_id', vgs=0.5, **POINT)
    with pytest.raises(lookup.TableLookupError, match="'gm_id' is not a stored quantity"):
        table.at('nfet', 'gm_id', vgs=0.5, **POINT)


def test_at_an_unswept_width_fails(table):
    with pytest.raises(lookup.TableLookupError, match=r'width 4 um is not in the table'):
        table.at('nfet', 'id', vgs=0.5, **dict(POINT, w=4.0))


# EDGES

@pytest.mark.parametrize('gate', [1.0 + 1e-5, -1e-5])
def test_just_past_the_gate_range_fails(table, gate):
    with pytest.raises(lookup.TableLookupError, match='vgs = .* is outside the table'):
        table.lookup('nfet', 'id', vgs=gate, **POINT)


def test_gate_range_edges_are_inside(table):
    table.lookup('nfet', 'id', vgs=1.0, **POINT)
    table.lookup('nfet', 'id', vgs=0.0, **POINT)


@pytest.mark.parametrize('drain, bulk, axis', [(0.9 + 1e-5, 0.0, 'vds'), (0.3 - 1e-5, 0.0, 'vds'),
                                               (0.6, 0.3 + 1e-5, 'vsb'), (0.6, -1e-5, 'vsb')])
def test_just_past_the_drain_or_bulk_range_fails(table, drain, bulk, axis):
    with pytest.raises(lookup.TableLookupError, match=f'{axis} = .* is outside the table'):
        table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=5.0, vds=drain, vsb=bulk, temp=85.0)


@pytest.mark.parametrize('ratio', [2.0 + 1e-3, 1.0 - 1e-3])
def test_just_past_the_gm_id_range_fails(table, ratio):
    with pytest.raises(lookup.TableLookupError, match='is outside the table'):
        table.lookup('nfet', 'vgs', gm_id=ratio, **POINT)


def test_gm_id_range_edges_are_inside(table):
    assert table.lookup('nfet', 'vgs', gm_id=2.0, **POINT) == pytest.approx(0.0)
    assert table.lookup('nfet', 'vgs', gm_id=1.0, **POINT) == pytest.approx(1.0)


# LENGTHS AND WIDTHS

def test_a_width_not_in_the_table_fails(table):
    with pytest.raises(lookup.TableLookupError, match=r'width 4 um is not in the table .*widths: 1, 5 um'):
        table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=4.0, vds=0.9, temp=85.0)


def test_width_just_past_the_tolerance_fails(table):
    table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=5.0 + 0.5e-6, vds=0.9, temp=85.0)
    with pytest.raises(lookup.TableLookupError, match='is not in the table'):
        table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=5.0 + 2e-6, vds=0.9, temp=85.0)


@pytest.mark.parametrize('length', [0.6, 0.9])
def test_a_length_between_two_is_never_taken_as_the_nearer(table, length):
    # unequal distances to 0.5 um and 1 um, in both orders
    with pytest.raises(lookup.TableLookupError, match=r'length .* um is not in the table .*lengths: 0.5, 1 um'):
        table.lookup('nfet', 'id', vgs=0.5, l=length, w=5.0, vds=0.9, temp=85.0)


@pytest.mark.parametrize('width', [1.2, 4.8])
def test_a_width_between_two_is_never_taken_as_the_nearer(table, width):
    with pytest.raises(lookup.TableLookupError, match='is not in the table'):
        table.lookup('nfet', 'id', vgs=0.5, l=1.0, w=width, vds=0.9, temp=85.0)


# CURVES THAT FOLD BACK

def test_gm_id_met_twice_above_the_peak_fails(tmp_path):
    arrays = synthetic()
    gm = arrays['nfet_gm'][1, 1, 1, 1, 1]
    gm[60:64] *= 1.2  # a bump like that of short sky130 pfets
    table = lookup.load(write(tmp_path, arrays))
    ratio = gm[61] / arrays['nfet_id'][1, 1, 1, 1, 1, 61] - 0.01
    with pytest.raises(lookup.TableLookupError, match='is met more than once above the peak'):
        table.lookup('nfet', 'vgs', gm_id=ratio, **POINT)
    assert table.lookup('nfet', 'gm_id', vgs=0.61, **POINT) == pytest.approx(ratio + 0.01, rel=1e-6)
    assert table.lookup('nfet', 'vgs', gm_id=1.9, **POINT) < 0.6


def test_gm_id_read_on_the_falling_branch_only(tmp_path):
    arrays = synthetic()
    arrays['nfet_gm'][1, 1, 1, 1, 1, :5] *= np.linspace(0.2, 1.0, 5)
    table = lookup.load(write(tmp_path, arrays))
    assert table.lookup('nfet', 'vgs', gm_id=2 / 1.1, **POINT) == pytest.approx(0.1, abs=1e-6)


# BAD INPUT

def test_unknown_device_and_quantity(table):
    with pytest.raises(lookup.TableLookupError, match="no device 'nmos'"):
        table.lookup('nmos', 'id', vgs=0.5, **POINT)
    with pytest.raises(lookup.TableLookupError, match="unknown quantity 'gain'"):
        table.lookup('nfet', 'gain', vgs=0.5, **POINT)


def test_exactly_one_of_vgs_and_gm_id(table):
    with pytest.raises(lookup.TableLookupError, match='exactly one of vgs and gm_id'):
        table.lookup('nfet', 'id', vgs=0.5, gm_id=1.5, **POINT)
    with pytest.raises(lookup.TableLookupError, match='exactly one of vgs and gm_id'):
        table.lookup('nfet', 'id', **POINT)


def test_table_not_matching_its_sidecar(tmp_path):
    path = write(tmp_path, synthetic())
    path.write_bytes(tables.npz_bytes(GRID, {**synthetic(), 'nfet_id': synthetic()['nfet_id'] * 2}))
    with pytest.raises(lookup.TableLookupError, match='does not match the checksum'):
        lookup.load(path)


def test_missing_sidecar(tmp_path):
    path = write(tmp_path, synthetic())
    (tmp_path / 'tt.json').unlink()
    with pytest.raises(lookup.TableLookupError, match='cannot read the sidecar'):
        lookup.load(path)


def test_garbled_sidecar(tmp_path):
    path = write(tmp_path, synthetic())
    (tmp_path / 'tt.json').write_text('{"table": ')
    with pytest.raises(lookup.TableLookupError, match='is not valid JSON'):
        lookup.load(path)


def test_missing_table(tmp_path):
    with pytest.raises(lookup.TableLookupError, match='cannot read the table'):
        lookup.load(tmp_path / 'tt.npz')


def test_garbled_table(tmp_path):
    path = tmp_path / 'tt.npz'
    path.write_bytes(b'not a zip file')
    (tmp_path / 'tt.json').write_text(json.dumps({'devices': {'nfet': 'x'}, 'table': {
        'sha256': hashlib.sha256(b'not a zip file').hexdigest()}}))
    with pytest.raises(lookup.TableLookupError, match='is not a readable .npz file'):
        lookup.load(path)


def test_table_without_an_array(tmp_path):
    arrays = synthetic()
    del arrays['pfet_gmb']
    with pytest.raises(lookup.TableLookupError, match='no array pfet_gmb'):
        lookup.load(write(tmp_path, arrays))


def test_table_with_a_wrong_shape(tmp_path):
    arrays = synthetic()
    arrays['pfet_cgg'] = arrays['pfet_cgg'][..., :-1]
    with pytest.raises(lookup.TableLookupError, match=r'pfet_cgg has shape'):
        lookup.load(write(tmp_path, arrays))


def leaky(per_width):
    """Three leakage points at the foot of one curve: gm/ID 40, then 0.5 twice."""
    arrays = synthetic()
    current = arrays['nfet_id'][1, 1, 1, 1, 1]
    gm = arrays['nfet_gm'][1, 1, 1, 1, 1]
    current[:3] = per_width * 5.0
    gm[:3] = current[:3] * np.array([40.0, 0.5, 0.5])
    return arrays


def test_gm_id_below_one_pa_per_um_is_not_read(tmp_path):
    table = lookup.load(write(tmp_path, leaky(0.99e-12)))
    assert table.lookup('nfet', 'gm_id', vgs=0.0, **POINT) == pytest.approx(40.0)
    assert table.lookup('nfet', 'vgs', gm_id=1.5, **POINT) == pytest.approx(1 / 3, abs=1e-3)


def test_gm_id_just_above_one_pa_per_um_is_read(tmp_path):
    table = lookup.load(write(tmp_path, leaky(1.01e-12)))
    with pytest.raises(lookup.TableLookupError, match=r'met more than once .*near VGS = 0, 0.02, 0.33 V'):
        table.lookup('nfet', 'vgs', gm_id=1.5, **POINT)


def test_a_curve_all_below_the_floor(tmp_path):
    arrays = synthetic()
    arrays['nfet_id'][1, 1, 1, 1, 1] = 1e-13
    table = lookup.load(write(tmp_path, arrays))
    with pytest.raises(lookup.TableLookupError, match='stays below 1e-12 A/um'):
        table.lookup('nfet', 'vgs', gm_id=1.5, **POINT)


@pytest.mark.parametrize('value', [0.0, -1e-15, np.nan, np.inf])
def test_a_value_that_is_not_positive_and_finite_fails(tmp_path, value):
    arrays = synthetic()
    arrays['pfet_gds'][0, 1, 0, 1, 0, 7] = value
    with pytest.raises(lookup.TableLookupError, match='pfet_gds holds values that are not positive and finite'):
        lookup.load(write(tmp_path, arrays))


def test_a_table_without_the_temperature_axis_fails(tmp_path):
    path = tmp_path / 'tt.npz'
    arrays = {name: value[0] for name, value in synthetic().items()}
    buffer = io.BytesIO()
    np.savez(buffer, length=np.array(GRID.lengths), width=np.array(GRID.widths), vds=np.array(GRID.vds),
             vsb=np.array(GRID.vsb), vgs=GRID.vgs, **arrays)
    path.write_bytes(buffer.getvalue())
    (tmp_path / 'tt.json').write_text(json.dumps({'devices': {'nfet': 'x'}, 'table': {
        'sha256': hashlib.sha256(buffer.getvalue()).hexdigest()}}))
    with pytest.raises(lookup.TableLookupError, match='no axis temp; rebuild the tables'):
        lookup.load(path)
