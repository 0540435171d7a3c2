import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from pipe_session import PipeSession  # noqa: E402
from simulation import SimulationError  # noqa: E402

RC = """rc session
v1 a 0 1
r1 a b 1k
c1 b 0 1p
.end
"""

# 1 ns time constant from 0 V, so v(b) reads 1 - exp(-t / 1 ns) of v1
CHARGE = ["tran 10p 5n uic", "let last = v(b)[length(v(b)) - 1]", "echo last $&last"]


@pytest.fixture
def ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def last_value(text):
    values = [float(line.split()[1]) for line in text.splitlines() if line.startswith("last ")]
    assert len(values) == 1
    return values[0]


def test_batches_give_the_known_charge_in_turn(tmp_path, ngspice):
    with PipeSession(tmp_path, "rc", RC) as session:
        first = last_value(session.run(CHARGE))
        session.send(["alter v1 dc = 2", *CHARGE])
        second = last_value(session.receive())
        session.run(["write rc_run.raw v(b)"])
        wave = session.read("rc_run")
    assert first == pytest.approx(1 - math.exp(-5), rel=1e-3)
    assert second == pytest.approx(2 * (1 - math.exp(-5)), rel=1e-3)
    assert wave["v(b)"][-1] == pytest.approx(second, rel=1e-5)
    assert session.job.returncode == 0
    assert (tmp_path / "rc.log").read_text().count("last ") >= 2


def test_analysis_totals_grow_with_each_run(tmp_path, ngspice):
    with PipeSession(tmp_path, "rc", RC) as session:
        session.run(CHARGE)
        first = session.analysis()
        session.run(CHARGE)
        second = session.analysis()
    # at least one point a 10 ps step over 5 ns, and the operating point outside the transient's time
    assert 500 <= first["points"] < second["points"] and second["points"] >= 2 * first["points"]
    assert 0 < first["transient"] <= first["analysis"] < second["analysis"]
    assert second["iterations"] > first["iterations"] > 0


def test_close_returns_the_rusage(tmp_path, ngspice):
    session = PipeSession(tmp_path, "rc", RC)
    session.run(CHARGE)
    assert session.cpu_seconds() is not None
    assert "time" in session.close().lower()


def test_two_sessions_run_side_by_side(tmp_path, ngspice):
    with PipeSession(tmp_path, "one", RC) as one, PipeSession(tmp_path, "two", RC) as two:
        two.send(["alter v1 dc = 3", *CHARGE])
        one.send(CHARGE)
        assert last_value(one.receive()) == pytest.approx(1 - math.exp(-5), rel=1e-3)
        assert last_value(two.receive()) == pytest.approx(3 * (1 - math.exp(-5)), rel=1e-3)


@pytest.mark.parametrize("lines", [["alter vnothere dc = 1"], ["let x = 1/0"], ["tran 10p"], ["tarn 10p 5n"],
                                   ["quit"]])
def test_an_error_or_an_end_fails_the_batch(tmp_path, ngspice, lines):
    with pytest.raises(SimulationError):
        with PipeSession(tmp_path, "rc", RC) as session:
            session.run(lines)
    assert session.log.closed and session.job.poll() is not None


def test_a_crash_fails_the_next_batch(tmp_path, ngspice):
    session = PipeSession(tmp_path, "rc", RC)
    session.run(CHARGE)
    session.job.kill()
    session.job.wait()
    with pytest.raises(SimulationError):
        session.run(CHARGE)
    with pytest.raises(SimulationError):
        session.close()


def test_a_deck_that_does_not_load_fails_the_first_batch(tmp_path, ngspice):
    with pytest.raises(SimulationError):
        with PipeSession(tmp_path, "bad", RC.replace("r1 a b 1k", "x1 a b missing_cell")) as session:
            session.run(["op"])


def test_a_missing_waveform_and_a_batch_sent_twice_fail(tmp_path, ngspice):
    with PipeSession(tmp_path, "rc", RC) as session:
        with pytest.raises(SimulationError):
            session.read("never_written")
        session.send(["echo one"])
        with pytest.raises(SimulationError):
            session.send(["echo two"])
        session.receive()


def test_analysis_fails_without_its_totals(tmp_path, ngspice, monkeypatch):
    with PipeSession(tmp_path, "rc", RC) as session:
        monkeypatch.setattr(session, "run", lambda lines: "Total analysis time (seconds) = 1.5\n")
        with pytest.raises(SimulationError):
            session.analysis()
