import math
import re
import shutil

import pytest

from lacrxsizer import detector, kits, ngspice

SKY130_DIODES = 'sky130A/libs.tech/combined/continuous/models_diodes.spice'
SKY130_PARAMETERS = 'sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice'
SKY130_GLOBAL = 'sky130A/libs.tech/combined/continuous/models_global.spice'
SG13G2_DIODES = 'ihp-sg13g2/libs.tech/ngspice/models/diodes.lib'


def depletion(zero, bias, potential, grading):
    return zero / (1 + bias / potential) ** grading


# SKY130

def test_sky130_detector_is_magics_area_coefficient():
    figure = detector.capacitance('sky130A', 25.0, 25.0, 1.2)
    assert (figure.name, figure.unit) == ('C_det', 'F')
    assert figure.value == pytest.approx(75e-15, rel=1e-9)
    assert figure.equation == ('C_det = W L c_A = 25 um x 25 um x 0.12 fF/um2 '
                               '(no sidewall term, no bias dependence)')
    assert figure.source == 'sky130A/libs.tech/magic/sky130A.tech, first extract style, defaultareacap nwell'
    assert detector.capacitance('sky130', 25.0, 25.0, 0.0).value == figure.value


def test_sky130_detector_follows_the_drawn_size():
    assert detector.capacitance('sky130A', 10.0, 40.0, 1.2).value == pytest.approx(48e-15, rel=1e-9)


def test_sky130_junction_by_hand_at_1v2():
    # n-well diode at tt: 90 aF/um2 and 582.2 aF/um at 0 V
    area = depletion(625 * 90e-18, 1.2, 0.5348, 0.4509)
    sidewall = depletion(100 * 582.2e-18, 1.2, 0.5348, 0.2433)
    figure = detector.junction('sky130A', 25.0, 25.0, 1.2)
    assert figure.value == pytest.approx(area + sidewall, rel=1e-4)
    assert figure.value == pytest.approx(76.81e-15, rel=1e-3)
    assert 'model diodeint' in figure.source and figure.source.startswith(SKY130_DIODES)

    # Magic's coefficient is about twice the junction's area term at 1.2 V
    assert 0.12e-15 / (area / 625) == pytest.approx(2.27, rel=0.01)


# SG13G2

def test_sg13g2_terms_at_zero_bias_against_the_plan():
    terms = detector.junction_terms('ihp-sg13g2', 25.0, 25.0)
    area = [term for term in terms if term.card == 'doutcaparea_mod' and term.side == 'area']
    sidewall = [term for term in terms if term.card == 'doutcaparea_mod' and term.side == 'sidewall']
    assert len(area) == 1 and len(sidewall) == 1
    assert area[0].capacitance(0.0) / 625 == pytest.approx(70e-18, rel=0.02)
    assert sidewall[0].capacitance(0.0) / 100 == pytest.approx(471e-18, rel=0.02)
    assert {term.card for term in terms} == {'doutcaparea_mod', 'doutcapcorner_mod'}


def test_sg13g2_junction_by_hand():
    def hand(bias):
        return (depletion(625 * 70.13e-18, bias, 0.3357, 0.3874)
                + depletion(100 * 471.3008e-18, bias, 0.6372219, 0.2842892)
                + depletion(14.4 * 389.8354e-18, bias, 0.51, 0.3029153))

    zero = detector.junction('ihp-sg13g2', 25.0, 25.0, 0.0)
    reverse = detector.junction('ihp-sg13g2', 25.0, 25.0, 0.6)
    assert zero.value == pytest.approx(hand(0.0), rel=1e-6)
    assert zero.value == pytest.approx(96.57e-15, rel=1e-3)
    assert reverse.value == pytest.approx(hand(0.6), rel=1e-6)
    assert reverse.value == pytest.approx(72.93e-15, rel=1e-3)
    assert reverse.value < zero.value
    assert zero.source == f'{SG13G2_DIODES}, subckt ddnwpsub, models doutcaparea_mod and doutcapcorner_mod'
    assert '625 x 70.13 aF/(1 + V/0.3357)^0.3874' in reverse.equation
    assert reverse.equation.endswith('V = 0.6 V')


def test_sg13g2_detector_is_the_junction():
    figure = detector.capacitance('sg13g2', 25.0, 25.0, 0.6)
    junction = detector.junction('ihp-sg13g2', 25.0, 25.0, 0.6)
    assert (figure.name, figure.value, figure.source) == ('C_det', junction.value, junction.source)
    assert figure.equation.startswith('C_det = 14.4 x 389.8 aF')


# OPTICAL POWER

def test_optical_power():
    figure = detector.optical_power(20e-6, 0.025)
    assert (figure.name, figure.unit) == ('P', 'W')
    assert figure.value == pytest.approx(0.8e-3, rel=1e-12)
    assert figure.source == 'the paper on silicon detectors for receiverless clock injection, Section 3'
    assert detector.optical_power(20e-6, 0.03).value < figure.value
    assert detector.optical_power(0.0, 0.025).value == 0.0


# LIMITS

@pytest.mark.parametrize('call', [detector.capacitance, detector.junction])
def test_unknown_kit(call):
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'"):
        call('nokit', 25.0, 25.0, 0.6)


@pytest.mark.parametrize('call', [detector.capacitance, detector.junction])
@pytest.mark.parametrize('kit', ['sky130A', 'ihp-sg13g2'])
@pytest.mark.parametrize('w, l, message', [
    (0.0, 25.0, 'detector width 0.0 um must be positive'),
    (-25.0, 25.0, 'detector width -25.0 um must be positive'),
    (25.0, 0.0, 'detector length 0.0 um must be positive'),
    (25.0, -1e-9, 'detector length -1e-09 um must be positive'),
    (math.nan, 25.0, 'detector width nan um must be positive'),
])
def test_size_must_be_positive(call, kit, w, l, message):
    with pytest.raises(kits.KitError, match=re.escape(message)):
        call(kit, w, l, 0.6)


@pytest.mark.parametrize('call', [detector.capacitance, detector.junction])
@pytest.mark.parametrize('kit', ['sky130A', 'ihp-sg13g2'])
def test_bias_just_forward_fails(call, kit):
    with pytest.raises(kits.KitError, match=re.escape('reverse bias -0.001 V must be zero or positive')):
        call(kit, 25.0, 25.0, -1e-3)
    assert call(kit, 25.0, 25.0, 0.0).value > 0
    assert call(kit, 1e-3, 1e-3, 0.0).value > 0


@pytest.mark.parametrize('current, responsivity, message', [
    (20e-6, 0.0, 'responsivity 0.0 A/W must be positive'),
    (20e-6, -0.025, 'responsivity -0.025 A/W must be positive'),
    (-1e-12, 0.025, 'photocurrent -1e-12 A must be zero or positive'),
    (20e-6, math.inf, 'responsivity inf A/W must be positive'),
])
def test_optical_power_limits(current, responsivity, message):
    with pytest.raises(kits.KitError, match=re.escape(message)):
        detector.optical_power(current, responsivity)


# BROKEN KIT FILES

def fake_root(monkeypatch, tmp_path, files, change=None):
    """A PDK_ROOT holding copies of the named kit files, the first one changed."""
    real = kits.pdk_root()
    for name in files:
        target = tmp_path / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(real / name, target)
    if change is not None:
        path = tmp_path / files[0]
        text = path.read_text()
        changed = change(text)
        assert changed != text
        path.write_text(changed)
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    return tmp_path / files[0]


def test_copied_kit_files_give_the_same_figure(monkeypatch, tmp_path):
    expected = detector.junction('ihp-sg13g2', 25.0, 25.0, 0.6).value
    fake_root(monkeypatch, tmp_path, [SG13G2_DIODES])
    assert detector.junction('ihp-sg13g2', 25.0, 25.0, 0.6).value == expected


@pytest.mark.parametrize('change, message', [
    (lambda text: text.replace('.subckt ddnwpsub', '.subckt ddnwpsub_renamed'), 'has no subckt ddnwpsub'),
    (lambda text: re.sub(r'\.model doutcaparea_mod d[^\n]*\n(\+[^\n]*\n)*', '', text),
     'uses model doutcaparea_mod, which .*diodes.lib does not define'),
    (lambda text: text.replace('+cj=70.13e-18', '+cj=70.13e-18*'), "'70.13e-18\\*' does not parse"),
    (lambda text: text.replace('+vj=0.3357\n', ''), 'model doutcaparea_mod gives no vj or pb'),
    (lambda text: text.replace('+mj=0.3874', '+mj=mjx'), "mjx in 'mjx' is not defined"),
    (lambda text: text.replace('.endif', '*.endif'), 'has an .if without .endif'),
])
def test_sg13g2_broken_card(monkeypatch, tmp_path, change, message):
    path = fake_root(monkeypatch, tmp_path, [SG13G2_DIODES], change)
    for call in (detector.junction, detector.capacitance):
        with pytest.raises(kits.KitError, match=message) as error:
            call('ihp-sg13g2', 25.0, 25.0, 0.6)
        assert str(path) in str(error.value)


def test_sg13g2_file_missing(monkeypatch, tmp_path):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    with pytest.raises(kits.KitError, match=re.escape(f'cannot read {tmp_path / SG13G2_DIODES}: '
                                                      'No such file or directory')):
        detector.capacitance('ihp-sg13g2', 25.0, 25.0, 0.6)


SKY130_FILES = [SKY130_DIODES, SKY130_PARAMETERS, SKY130_GLOBAL]


def test_sky130_copied_files_give_the_same_figure(monkeypatch, tmp_path):
    expected = detector.junction('sky130A', 25.0, 25.0, 1.2).value
    fake_root(monkeypatch, tmp_path, SKY130_FILES)
    assert detector.junction('sky130A', 25.0, 25.0, 1.2).value == expected


@pytest.mark.parametrize('first, change, message', [
    (SKY130_DIODES, lambda text: text.replace('.subckt  sky130_fd_pr__model__parasitic__diode_pd2nw ', '.subckt x '),
     'has no subckt sky130_fd_pr__model__parasitic__diode_pd2nw'),
    (SKY130_DIODES, lambda text: text.replace('+ mj = 0.4509', '+ mj = 0.4509)'), 'brackets or quotes do not pair up'),
    (SKY130_PARAMETERS, lambda text: re.sub(r'\.param sw_nw_pw_cj[^\n]*\n', '', text),
     'sw_nw_pw_cj .*is not defined'),
])
def test_sky130_broken_file(monkeypatch, tmp_path, first, change, message):
    files = [first] + [name for name in SKY130_FILES if name != first]
    path = fake_root(monkeypatch, tmp_path, files, change)
    with pytest.raises(kits.KitError, match=message) as error:
        detector.junction('sky130A', 25.0, 25.0, 1.2)
    assert str(path.parent) in str(error.value)


def test_sky130_parameter_file_missing(monkeypatch, tmp_path):
    fake_root(monkeypatch, tmp_path, [SKY130_DIODES, SKY130_GLOBAL])
    with pytest.raises(kits.KitError, match=re.escape(f'cannot read {tmp_path / SKY130_PARAMETERS}')):
        detector.junction('sky130A', 25.0, 25.0, 1.2)


def test_sky130_magic_file_missing(monkeypatch, tmp_path):
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    with pytest.raises(kits.KitError, match='cannot read the Magic tech file'):
        detector.capacitance('sky130A', 25.0, 25.0, 1.2)


# LESS COMMON FORMS

SYNTHETIC = """* made-up junction in the less common forms that ngspice takes
.subckt ddnwpsub NWell bn
.params l=3u w=3u
+ a=(w*l)/1p
.if (w < 1u)
d1 bn NWell small area=a
.else
d1 bn NWell big a pj='2*(w+l)/1u' $ area by position
.endif
.model small d cj=1f m=0.5 vj=1
.model big d (cjo=2e-18 mj=0.5 pb=0.8 cjsw=1a mjsw=0.25 php=0.5)
.ends ddnwpsub
"""


def synthetic_root(monkeypatch, tmp_path, text=SYNTHETIC):
    path = tmp_path / SG13G2_DIODES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    return path


def test_branches_suffixes_and_aliases(monkeypatch, tmp_path):
    synthetic_root(monkeypatch, tmp_path)
    large = depletion(625 * 2e-18, 0.6, 0.8, 0.5) + depletion(100 * 1e-18, 0.6, 0.5, 0.25)
    assert detector.junction('ihp-sg13g2', 25.0, 25.0, 0.6).value == pytest.approx(large, rel=1e-12)
    small = depletion(0.25 * 1e-15, 0.6, 1.0, 0.5)
    assert detector.junction('ihp-sg13g2', 0.5, 0.5, 0.6).value == pytest.approx(small, rel=1e-12)


@pytest.mark.parametrize('old, new, message', [
    ('+ a=(w*l)/1p', '+ a=a*2', 'a depends on itself'),
    ('.endif', '.endif\nc1 NWell bn 1f', 'element c1 in subckt ddnwpsub is not a diode'),
    ('.if (w < 1u)', '', '.else without .if'),
    ('mj=0.5 pb', 'mj=1.5 pb', 'model big has cj 2e-18, vj 0.8 and mj 1.5, out of range'),
    ('pj=', 'w=1u pj=', 'diode parameters w are not read'),
])
def test_synthetic_faults(monkeypatch, tmp_path, old, new, message):
    assert old in SYNTHETIC
    synthetic_root(monkeypatch, tmp_path, SYNTHETIC.replace(old, new))
    with pytest.raises(kits.KitError, match=re.escape(message)):
        detector.junction('ihp-sg13g2', 25.0, 25.0, 0.6)


# SECOND SIMULATION

# The kit's own library section loads the junction here, so the run also checks that
# detector.py reads the card that the kit uses.
SECOND = {
    'sky130A': ('sky130A/libs.tech/combined/sky130.lib.spice', 'tt',
                'x1 0 well sky130_fd_pr__model__parasitic__diode_pd2nw area=625 perim=100'),
    'ihp-sg13g2': ('ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib', 'dio_tt',
                   'x1 well 0 ddnwpsub w=25u l=25u'),
}


@pytest.mark.parametrize('kit, bias', [('sky130A', 1.2), ('ihp-sg13g2', 0.0), ('ihp-sg13g2', 0.6)])
def test_junction_against_ngspice(kit, bias, tmp_path):
    library, section, instance = SECOND[kit]
    lines = [f'* detector junction {kit} at {bias:g} V reverse',
             f'.lib "{kits.pdk_root() / library}" {section}',
             f'vr well 0 dc {bias:g} ac 1',
             instance,
             '.control',
             'ac lin 1 1e6 1e6',
             'let cap = -imag(i(vr)) / (2 * pi * real(frequency))',
             'print cap',
             'echo junction run done',
             '.endc',
             '.end']
    deck = tmp_path / 'junction.spice'
    deck.write_text('\n'.join(lines) + '\n')
    log = ngspice.run(deck, tmp_path / 'junction.log', done='junction run done')

    match = re.search(r'^cap\s*=\s*(\S+)', log, re.M)
    assert match, f'no capacitance in {tmp_path / "junction.log"}'
    simulated = float(match.group(1))
    figure = detector.junction(kit, 25.0, 25.0, bias)
    print(f'{kit} {bias:g} V: ngspice {simulated * 1e15:.4f} fF, junction() {figure.value * 1e15:.4f} fF')
    assert simulated > 10e-15
    assert figure.value == pytest.approx(simulated, rel=0.05)
