import numpy as np
import pytest

from benches import common, settle


def test_closed_run_steps(monkeypatch):
    asked = {}

    def fake_step(name, deck, release, after, step_deg, *nodes, largest=5e-12, **_):
        asked.update(name=name, after=after, largest=largest, text=deck(1e-9))
        return {"locked": 1}, None

    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(common, "find_band", lambda target: 7)
    monkeypatch.setattr(common, "tuning_curve", lambda band, points: np.linspace(3.2e9, 4.8e9, len(points)))
    monkeypatch.setattr(common, "phase_step", fake_step)
    settle.main()
    assert asked["largest"] == pytest.approx(50e-12)
    assert asked["after"] == pytest.approx(500e-9)
    assert "chgtol=1e-16" in asked["text"]
