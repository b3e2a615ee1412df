from pathlib import Path

import pytest

from measure import MeasureError
from measure.report import emit, fail, run_post


def test_emit_prints_one_plain_line(capsys):
    emit("read_access_ns", 1.234567)
    emit("bit_errors", 0, "d")
    emit("split_mv", 0.00001, ".3f")
    assert capsys.readouterr().out == "read_access_ns = 1.2346\nbit_errors = 0\nsplit_mv = 0.000\n"


@pytest.mark.parametrize("name, value, fmt, message", [
    ("rnm_mv", float("nan"), ".4f", "nan"),
    ("rnm_mv", float("inf"), ".4f", "inf"),
    ("rnm_mv", 1.5e-5, ".3e", "not a plain decimal"),
    ("rnm_mv", 1.5, "d", "cannot format"),
    ("rnm mv", 1.5, ".4f", "not a result name"),
])
def test_emit_refuses(capsys, name, value, fmt, message):
    with pytest.raises(MeasureError, match=message):
        emit(name, value, fmt)
    assert capsys.readouterr().out == ""


def test_fail_exits_with_status_one(capsys):
    with pytest.raises(SystemExit) as exit_info:
        fail("rnm: curve 1 holds nan or inf")
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    assert captured.err == "rnm: curve 1 holds nan or inf\n"
    assert captured.out == ""


def test_run_post_passes_run_folder_and_supply(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/access/ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    run_post("access", lambda run, vdd: emit("seen_vdd", vdd))
    assert capsys.readouterr().out == "seen_vdd = 1.0800\n"
    seen = []
    run_post("access", lambda run, vdd: seen.append(run))
    assert seen == [Path("/runs/access/ss")]


def missing_vectors(run, vdd):
    raise MeasureError("access.dat: no such file")


@pytest.mark.parametrize("vdd, measure, message", [
    ("1.2", missing_vectors, "access: access.dat: no such file"),
    (None, lambda run, vdd: None, "access: 'SIGNOFF_VDD'"),
    ("1,2", lambda run, vdd: None, "access: could not convert"),
])
def test_run_post_fails_the_bench(monkeypatch, capsys, vdd, measure, message):
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    with pytest.raises(SystemExit) as exit_info:
        run_post("access", measure)
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith(message)
