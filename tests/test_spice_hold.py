import shutil

import numpy as np
import pytest

from vesra import spice

NGSPICE = pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
BODY = "V1 a 0 PULSE(0 1 20n 1n 1n 10n 100n)\nR1 a b 1k\nC1 b 0 1p"


@pytest.fixture
def folder(monkeypatch, tmp_path):
    for name, text in (("SIGNOFF_HEADER", "* header\n"), ("SIGNOFF_NETLIST", "* cells\n")):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text(text)
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@NGSPICE
def test_a_held_run_ends_at_the_hold_when_the_signal_stayed_low(folder):
    # v(b) stays at 0 until the pulse at 20 ns, so a hold at 10 ns ends the run there
    waves = spice.run("held", BODY, ["v(b)"], 50e-9, step=0.1e-9, hold=(10e-9, "v(b)", 0.5, 0.0))
    assert 10e-9 <= waves["time"][-1] < 10.5e-9


@NGSPICE
def test_a_held_run_goes_on_when_the_signal_rose(folder):
    # the pause adds a few time points after it, and the waves stay those of the whole run
    whole = spice.run("whole", BODY, ["v(b)"], 50e-9, step=0.1e-9)
    held = spice.run("held", BODY, ["v(b)"], 50e-9, step=0.1e-9, hold=(30e-9, "v(b)", 0.5, 0.0))
    assert held["time"][-1] == pytest.approx(50e-9)
    assert abs(held["time"].size - whole["time"].size) < 10
    assert np.interp(whole["time"], held["time"], held["v(b)"]) == pytest.approx(whole["v(b)"], abs=1e-3)


@NGSPICE
def test_a_hold_looks_only_after_its_start(folder):
    # the pulse ends by 32 ns, so a hold at 60 ns from 40 ns ends the run and one from 0 ns goes on
    assert spice.run("late", BODY, ["v(b)"], 90e-9, step=0.1e-9, hold=(60e-9, "v(b)", 0.5, 40e-9))["time"][-1] < 61e-9
    assert spice.run("all", BODY, ["v(b)"], 90e-9, step=0.1e-9, hold=(60e-9, "v(b)", 0.5, 0.0))["time"][-1] > 89e-9


@NGSPICE
def test_a_run_short_of_its_stop_without_a_hold_fails(folder):
    with pytest.raises(spice.SpiceError, match="stopped at"):
        spice.run("short", BODY + "\n.control\nstop when time > 10n\n.endc", ["v(b)"], 50e-9, step=0.1e-9)


def test_only_the_timestep_stop_counts_as_stopped_short():
    from vesra import spice

    assert spice.stopped_short(spice.SpiceError("x: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 1e-9)"))
    assert not spice.stopped_short(spice.SpiceError("x: ngspice failed (unable to open input file)"))
