import pytest

from vesra import spice


def fake_run(monkeypatch, stops, other=()):
    """spice.run that stops short at the steps in `stops` and fails otherwise at the steps in `other`."""
    tried = []

    def run(name, body, signals, stop, folder=None, step=None, largest=None, temp=None, digital=()):
        tried.append(largest)
        if largest in stops:
            raise spice.SpiceError(f"{name}: ngspice failed (doAnalyses: TRAN:  Timestep too small; time = 3.86e-10)")
        if largest in other:
            raise spice.SpiceError(f"{name}: ngspice failed (Error: no such vector v(x))")
        return {"time": [0.0, stop], "largest": largest}

    monkeypatch.setattr(spice, "run", run)
    return tried


def test_first_step_that_runs_through_is_kept(monkeypatch):
    tried = fake_run(monkeypatch, stops={2e-12})
    waves = spice.run_or_retry("d", "", ["v(v)"], 1e-9, 1e-12, 2e-12, (1.25e-12, 1e-12))
    assert waves["largest"] == 1.25e-12
    assert tried == [2e-12, 1.25e-12]


def test_steps_are_tried_longest_first(monkeypatch):
    tried = fake_run(monkeypatch, stops={2e-12, 1.25e-12})
    waves = spice.run_or_retry("d", "", ["v(v)"], 1e-9, 1e-12, 2e-12, (1.25e-12, 1e-12))
    assert waves["largest"] == 1e-12
    assert tried == [2e-12, 1.25e-12, 1e-12]


def test_one_safe_step_as_before(monkeypatch):
    tried = fake_run(monkeypatch, stops={4e-12})
    assert spice.run_or_retry("c", "", ["v(v)"], 1e-9, 1e-12, 4e-12, 2e-12)["largest"] == 2e-12
    assert tried == [4e-12, 2e-12]


def test_no_retry_when_the_longest_step_runs(monkeypatch):
    tried = fake_run(monkeypatch, stops=set())
    spice.run_or_retry("d", "", ["v(v)"], 1e-9, 1e-12, 2e-12, (1.25e-12, 1e-12))
    assert tried == [2e-12]


def test_stop_at_the_last_step_fails(monkeypatch):
    tried = fake_run(monkeypatch, stops={2e-12, 1.25e-12, 1e-12})
    with pytest.raises(spice.SpiceError, match="Timestep too small"):
        spice.run_or_retry("d", "", ["v(v)"], 1e-9, 1e-12, 2e-12, (1.25e-12, 1e-12))
    assert tried == [2e-12, 1.25e-12, 1e-12]


def test_other_failure_is_not_retried(monkeypatch):
    tried = fake_run(monkeypatch, stops=set(), other={2e-12})
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run_or_retry("d", "", ["v(v)"], 1e-9, 1e-12, 2e-12, (1.25e-12, 1e-12))
    assert tried == [2e-12]


def test_other_failure_after_a_stop_is_not_retried(monkeypatch):
    tried = fake_run(monkeypatch, stops={2e-12}, other={1.25e-12})
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run_or_retry("d", "", ["v(v)"], 1e-9, 1e-12, 2e-12, (1.25e-12, 1e-12))
    assert tried == [2e-12, 1.25e-12]
