import listed


def marks(key, monkeypatch, tmp_path, rows):
    pending = tmp_path / 'pending'
    pending.write_text(rows)
    monkeypatch.setattr(listed, 'PENDING', pending)
    return listed.case(key, 'ihp-sg13g2', 85.0).marks


def test_a_listed_case_is_an_expected_failure_that_fails_once_it_passes(monkeypatch, tmp_path):
    (mark,) = marks('miss:tables-gm', monkeypatch, tmp_path, 'unbuilt:size   not yet\nmiss:tables-gm   off by 8e-3\n')
    assert mark.name == 'xfail'
    assert mark.args == (True,) and mark.kwargs['strict'] is True
    assert 'miss:tables-gm on signoff/pending' in mark.kwargs['reason']


def test_a_case_whose_row_is_gone_runs_as_any_other(monkeypatch, tmp_path):
    # a row that only starts with the key does not list it
    (mark,) = marks('miss:tables-gm', monkeypatch, tmp_path, 'miss:tables-gm-other   another case\n')
    assert mark.args == (False,)
