import pytest

from lacrxsizer import kits


def test_well_capacitance_is_the_plans_hand_value():
    # 0.12 fF/um2, so the 25 um x 25 um detector is 75 fF
    assert kits.well_area_cap('sky130') == pytest.approx(0.12e-15)
    assert 625 * kits.well_area_cap('sky130') == pytest.approx(75e-15)


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(kits.KitError, match="unknown kit 'nokit'; known kits: ihp-sg13g2, sky130A"):
        kits.well_area_cap('nokit')


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv('PDK_ROOT', raising=False)
    with pytest.raises(kits.KitError, match='PDK_ROOT is not set'):
        kits.well_area_cap('sky130')


def test_tech_file_without_the_line(monkeypatch, tmp_path):
    tech = tmp_path / 'sky130A' / 'libs.tech' / 'magic'
    tech.mkdir(parents=True)
    (tech / 'sky130A.tech').write_text('tech\nend\n\nextract\n style ngspice\n cscale 1\nend\n')
    monkeypatch.setenv('PDK_ROOT', str(tmp_path))
    with pytest.raises(kits.KitError, match='no defaultareacap line for nwell'):
        kits.well_area_cap('sky130')
