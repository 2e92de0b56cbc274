"""ngspice driven through a pipe."""

import numpy as np
import pytest

from boltmodepll import spice, waves

DECK = """rc
v1 in 0 pulse(0 1 0 1n 1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.save v(in) v(out)
.tran 1p 200n 0 10p
.end
"""


def analysis_time(session):
    line = [line for line in session.command("rusage time") if "analysis time" in line.lower()]
    return float(line[-1].split("=")[1])


def test_segments_stop_resume_and_end(tmp_path):
    with spice.Session(DECK, tmp_path, "rc") as session:
        print("stop past 50 ns, then past 120 ns, then run to the end at 200 ns")
        assert session.advance(50e-9) is False
        first = waves.read_wrdata(session.write_data("rc.dat", ["v(in)", "v(out)"]), ["in", "out"])
        assert 50e-9 < first["time"][-1] <= 50e-9 + 10e-12
        cpu = analysis_time(session)

        assert session.advance(120e-9) is False
        second = waves.read_wrdata(session.write_data("rc.dat", ["v(in)", "v(out)"]), ["in", "out"])
        assert 120e-9 < second["time"][-1] <= 120e-9 + 10e-12
        assert np.allclose(second["time"][:first["time"].size], first["time"])
        assert analysis_time(session) >= cpu

        assert session.advance() is True
        whole = waves.read_wrdata(session.write_data("rc.dat", ["v(in)", "v(out)"]), ["in", "out"])
        assert whole["time"][-1] == pytest.approx(200e-9)
        with pytest.raises(spice.SimulationError):
            session.advance()


def test_failed_commands_raise(tmp_path):
    with spice.Session(DECK, tmp_path, "rc") as session:
        for command in ("nosuchcommand", "let x = (", "source missing.cir"):
            print(command)
            with pytest.raises(spice.SimulationError):
                session.command(command)
            assert "still here" in session.command("echo still here")[-1]


def test_missing_vector_raises(tmp_path):
    with spice.Session(DECK, tmp_path, "rc") as session:
        session.advance(20e-9)
        with pytest.raises(spice.SimulationError):
            session.write_data("rc.dat", ["v(nothere)"])


def test_broken_deck_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        with spice.Session(DECK.replace("c1 out 0 1p", "x1 out 0 nosuchcell"), tmp_path, "rc"):
            pass


def test_stopped_ngspice_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        with spice.Session(DECK, tmp_path, "rc") as session:
            session.command("quit")
