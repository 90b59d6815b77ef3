from pathlib import Path

import pytest

PENDING = Path(__file__).resolve().parent.parent / 'signoff' / 'pending'


def misses():
    return {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}


def case(key, *values):
    """A case that fails, listed as the miss key on signoff/pending. It still runs, and it fails the
    suite once it passes, so that a stale row is dropped."""
    listed = key in misses()
    return pytest.param(*values, marks=pytest.mark.xfail(listed, reason=f'{key} on signoff/pending', strict=True))


def mark(key):
    """The same for a test that takes no parameters."""
    return pytest.mark.xfail(key in misses(), reason=f'{key} on signoff/pending', strict=True)
