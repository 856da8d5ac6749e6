"""One ngspice session driven through the shared library (char/session.py), on an RC circuit of its
own (no kit): runs, simulated time and time points counted; a trace read back; the replay deck it
writes gives the same results under `ngspice -b`; a run past its bound, an error line and a missing
library each stop it, naming why."""

import subprocess

import pytest

from char import session
from obtrace.errors import ObtraceError

CIRCUIT = ["* rc", "V1 in 0 pwl(0 0 1n 0)", "R1 in out 1k", "C1 out 0 1p"]
RUN = ["alter @v1[pwl] = [ 0 0 0.5n 0 0.6n 1 ]", "tran 0.01n 5n 0 0.01n",
       "meas tran vout find v(out) at=1.55n", "echo RES out $&vout"]


def test_runs_time_and_points_are_counted(tmp_path):
    with session.Session(tmp_path, "rc", CIRCUIT) as s:
        s.run(RUN)
        t, (v,) = s.trace("out")
        s.discard()
        s.run(RUN[1:])
        s.discard()
        assert s.runs == 2 and s.sim_ns == pytest.approx(10.0)
        assert s.points == 2 * len(t)
        res = s.results()
    assert t[-1] == pytest.approx(5.0, abs=0.01)  # ns
    assert res["out"][0] == pytest.approx(1 - 2.718281828 ** -1, rel=0.01)  # one time constant after the 50 % point
    assert v[-1] == pytest.approx(1 - 2.718281828 ** -4.45, rel=0.001)  # 4.45 time constants on


def test_replay_deck_gives_the_same_results(tmp_path):
    with session.Session(tmp_path, "rc", CIRCUIT) as s:
        s.run(RUN)
        s.note("a trial and its verdict")
        s.discard()
        want = s.results()["out"][0]
    deck = (tmp_path / "rc.sp").read_text()
    assert "* a trial and its verdict" in deck and deck.rstrip().endswith(".end")
    r = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True)
    lines = [l.split() for l in r.stdout.splitlines() if l.startswith("RES out")]
    assert lines and float(lines[0][2]) == want


def test_a_run_past_the_bound_is_refused(tmp_path):
    with session.Session(tmp_path, "rc", CIRCUIT, max_runs=1) as s:
        s.run(RUN)
        with pytest.raises(ObtraceError, match="more than 1 transient runs"):
            s.run(RUN)


def test_an_error_line_stops_the_session_naming_its_log(tmp_path):
    with session.Session(tmp_path, "rc", CIRCUIT) as s:
        s.run(RUN[:2])
        with pytest.raises(ObtraceError, match=r"rc\.log"):
            s.cmd("meas tran x find v(nowhere) at=1n")


def test_a_missing_library_is_named(monkeypatch, tmp_path):
    monkeypatch.setattr(session, "LIBRARY", "libngspice-not-here.so")
    monkeypatch.setattr(session, "_lib", None)
    with pytest.raises(ObtraceError, match="libngspice-not-here.so not found"):
        session.Session(tmp_path, "rc", CIRCUIT)
