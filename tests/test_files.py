import os
import stat

import pytest

from lacrxsizer import files


@pytest.mark.parametrize('mask, mode', [(0o022, 0o644), (0o077, 0o600), (0o002, 0o664)])
def test_a_written_file_follows_the_umask(tmp_path, mask, mode):
    old = os.umask(mask)
    try:
        files.write_atomic(tmp_path / 'table.md', 'text\n')
    finally:
        os.umask(old)
    assert stat.S_IMODE((tmp_path / 'table.md').stat().st_mode) == mode
    assert (tmp_path / 'table.md').read_text() == 'text\n'


def test_a_file_written_over_keeps_no_temporary(tmp_path):
    target = tmp_path / 'plot.svg'
    target.write_bytes(b'old')
    files.write_atomic(target, b'new')
    assert target.read_bytes() == b'new'
    assert sorted(path.name for path in tmp_path.iterdir()) == ['plot.svg']
