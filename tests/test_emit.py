import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from lacrxsizer import cli, emit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
SKY130 = CASES / 'rx16-sky130A-size'
SG13G2 = CASES / 'rx16-ihp-sg13g2-size'


def contents(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob('*')) if path.is_file()}


@pytest.mark.parametrize('kit, case', [('sky130A', SKY130), ('ihp-sg13g2', SG13G2)])
def test_emit_twice_gives_the_same_files(tmp_path, kit, case):
    first, second = tmp_path / 'first', tmp_path / 'second'
    emit.emit(case, first, kit)
    emit.emit(case, second, kit)
    assert contents(first) == contents(second)
    names = {str(name) for name in contents(first)}
    assert {'rx_frontend.sch', 'rx_frontend.sym', 'rx_channel.sch', 'rx_channel.sym', 'xschemrc', 'sizes.json',
            'predictions.json', 'benches/prbs.spice', 'benches/thresh.spice', 'benches/supply_dc.spice',
            'benches/op.spice', 'benches/ac.spice', 'benches/ramp.spice'} == names


def test_emitted_benches_are_the_signoff_benches(tmp_path):
    emit.emit(SKY130, tmp_path, 'sky130A')
    for name in ('prbs.spice', 'thresh.spice', 'supply_dc.spice'):
        assert (tmp_path / 'benches' / name).read_text() == (ROOT / 'benches' / name).read_text()


def test_op_bench_reads_the_kits_sink_current(tmp_path):
    emit.emit(SKY130, tmp_path / 'a', 'sky130A')
    assert '@m.x1.xrx_frontend.xith.msky130_fd_pr__nfet_01v8[id]' in (tmp_path / 'a/benches/op.spice').read_text()
    emit.emit(SG13G2, tmp_path / 'b', 'ihp-sg13g2')
    assert '@n.x1.xrx_frontend.xith.nsg13_lv_nmos[ids]' in (tmp_path / 'b/benches/op.spice').read_text()


def test_emit_refuses_another_kits_sizes(tmp_path):
    with pytest.raises(emit.EmitError, match='is for sky130A, not for ihp-sg13g2'):
        emit.emit(SKY130, tmp_path, 'ihp-sg13g2')
    assert not tmp_path.joinpath('rx_frontend.sch').exists()


def test_emit_names_the_size_command_when_nothing_was_sized(tmp_path, capsys):
    assert cli.main(['emit', '--xschem', str(tmp_path / 'rx'), '--kit', 'sky130A', '--sizes', str(tmp_path / 'none')]) == 1
    assert 'run lacrxsizer size examples/rx16.yaml --kit sky130A first' in capsys.readouterr().err
    assert not (tmp_path / 'rx').exists()


def test_emit_refuses_garbled_predictions(tmp_path):
    source = tmp_path / 'size'
    shutil.copytree(SKY130, source)
    (source / 'predictions.json').write_text('{"kit": ')
    with pytest.raises(emit.EmitError, match='not valid JSON'):
        emit.emit(source, tmp_path / 'rx', 'sky130A')
    assert not (tmp_path / 'rx').exists()


def test_emit_refuses_an_unknown_kit(capsys, tmp_path):
    assert cli.main(['emit', '--xschem', str(tmp_path), '--kit', 'nokit']) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_emit_says_the_sizes_miss_requirements(tmp_path, capsys):
    assert cli.main(['emit', '--xschem', str(tmp_path / 'rx'), '--kit', 'sky130A', '--sizes', str(SKY130)]) == 0
    sizes = json.loads((SKY130 / 'sizes.json').read_text())
    assert f'miss {len(sizes["misses"])} requirement' in capsys.readouterr().err


@pytest.mark.skipif(not shutil.which('xschem'), reason='xschem is not on PATH')
def test_emitted_sg13g2_schematics_netlist(tmp_path):
    folder = tmp_path / 'rx'
    emit.emit(SG13G2, folder, 'ihp-sg13g2')
    out = tmp_path / 'netlist'
    out.mkdir()
    home = tmp_path / 'home'
    (home / '.xschem').mkdir(parents=True)
    result = subprocess.run(['xschem', '-n', '-s', '-q', '-x', '--rcfile', str(folder / 'xschemrc'),
                             '--preinit', 'set top_is_subckt 1', '--tcl', 'set undo_type memory', '-o', str(out),
                             '-N', 'rx_channel.spice', str(folder / 'rx_channel.sch')],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, HOME=str(home)))
    assert result.returncode == 0, result.stderr
    text = (out / 'rx_channel.spice').read_text()
    assert '.subckt rx_channel ' in text and '.subckt rx_frontend ' in text
    sizes = json.loads((SG13G2 / 'sizes.json').read_text())
    for name in sizes['devices']:
        assert f'\nX{name} ' in text
    assert ' sg13_lv_nmos ' in text and ' sg13_lv_pmos ' in text
