import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / 'tests' / 'faults').glob('*.patch'))


def test_there_are_fault_patches():
    assert [p.name for p in PATCHES] == ['mbt_half_width.patch', 'ml_half_width.patch']


@pytest.mark.parametrize('patch', PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    assert patch.read_text().startswith('Deliberate test bug:')
    target = tmp_path / 'blocks' / 'rx' / 'sky130'
    target.mkdir(parents=True)
    shutil.copy(ROOT / 'blocks' / 'rx' / 'sky130' / 'sizes.json', target)
    result = subprocess.run(['patch', '-p1', '-s', '-i', str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (target / 'sizes.json').read_text() != (ROOT / 'blocks' / 'rx' / 'sky130' / 'sizes.json').read_text()
