import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / 'tests' / 'faults').glob('*.patch'))


def test_every_patch_is_a_fault_entry():
    config = tomllib.loads((ROOT / 'signoff' / 'sky130.toml').read_text())
    entries = sorted(Path(entry['patch']).name for entry in config['fault'])
    assert [p.name for p in PATCHES] == entries == ['dropped_cdet.patch', 'mbt_half_width.patch',
                                                    'ml_half_width.patch']


@pytest.mark.parametrize('patch', PATCHES, ids=lambda p: p.name)
def test_patch_says_it_is_a_test_bug_and_applies(patch, tmp_path):
    text = patch.read_text()
    assert text.startswith('Deliberate test bug:')
    targets = re.findall(r'(?m)^--- a/(\S+)', text)
    assert targets
    for name in targets:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(['patch', '-p1', '-s', '-i', str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in targets:
        assert (tmp_path / name).read_text() != (ROOT / name).read_text()
