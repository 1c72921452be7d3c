import json

import numpy as np
import pytest

from benches.logic import RTL, simulate
from benches.logic.plant import rtl_parameters
from benches.ramp import __main__ as bench

TEMPS = [-40.0, -22.5, -5.0]
LEVELS = [0.22, 0.285, 0.35, 0.415, 0.48]


def ring(band, vtune, temp):
    """A bank that slows 0.5 % a degree, so that the short ramp of the test crosses bands."""
    return 3.0e9 * 1.09 ** (band - 7) * (1 + 0.9 * (vtune - 0.35)) * (1 - 5e-3 * (temp + 40))


def run_ramp(tmp_path, glide_seconds):
    settings = {
        "fref": 250e6, "vdd": 0.7, "vmid": 0.35, "filter": [2.45e3, 70e-12, 1.45e-12, 17e3, 0.104e-12],
        "oscillator": {"temps": TEMPS, "levels": LEVELS,
                       "curves": {str(b): [[ring(b, v, t) for v in LEVELS] for t in TEMPS] for b in range(5, 14)},
                       "bank": {"-40.0": [ring(b, 0.35, -40) for b in range(16)]}},
        "pump": {"code": 16, "temps": TEMPS, "levels": [0.2, 0.5], "pairs": [[[16e-6, 16e-6]] * 2] * 3},
        "glide": [{"temp": -40.0, "up": [[0, glide_seconds], [0, 1]], "down": [[0, glide_seconds], [0, 1]]}],
        "ramp": {"cold": -40.0, "hot": -5.0, "degrees_per_us": 0.25, "hold_cycles": 256, "n": 16,
                 "step_wait_cycles": 4096},
        "record": str(tmp_path / "record.npz"),
    }
    path = tmp_path / "settings.json"
    path.write_text(json.dumps(settings))
    result = simulate("benches.ramp.run", "ramp_top", tmp_path / "cocotb", sources=RTL + ["benches/ramp/ramp_top.sv"],
                      env={"VESRA_RAMP_SETTINGS": str(path)})
    return result, np.load(settings["record"])


@pytest.fixture(scope="module")
def gliding(tmp_path_factory):
    return run_ramp(tmp_path_factory.mktemp("gliding"), 2e-6)


def test_ramp_locks_cold_and_tracks_both_ways(gliding):
    result, record = gliding
    assert result["completed"] and result["locked"]
    # 4 GHz lies between bands 10 (3.89 GHz) and 11 (4.24 GHz) at -40 C
    assert result["lock_band"] == 10
    bands = record["band"][result["lock_cycle"]:result["end_cycle"]]
    changes = np.flatnonzero(np.diff(bands.astype(int))) + 1
    steps = np.diff(bands.astype(int))[changes - 1]
    up = changes < result["fall_cycle"] - result["lock_cycle"]
    # The ring slows as it warms, so the band rises twice on the way up (near -29 and -13 C) and falls
    # once on the way back (near -31 C), since band 11 still holds 4 GHz inside the window at -40 C.
    assert list(steps[up]) == [1, 1] and list(steps[~up]) == [-1]
    assert np.min(np.diff(changes)) >= rtl_parameters()["HOLDOFF_CYCLES"]


def test_ramp_temperature_record(gliding):
    result, record = gliding
    temps = record["temp"]
    assert temps[result["lock_cycle"]] == pytest.approx(-40.0)
    assert np.max(temps) == pytest.approx(-5.0, abs=1e-3)
    assert temps[result["end_cycle"] - 1] == pytest.approx(-40.0, abs=1e-3)
    assert result["fall_cycle"] - result["lock_cycle"] == pytest.approx(256 + 35 / 0.25 * 250, abs=2)


def test_a_gliding_step_holds_lock(gliding):
    result, record = gliding
    found = bench.report(result, record, window=rtl_parameters()["HOLDOFF_CYCLES"])
    assert found["slips"] == 0 and found["unlocked_us"] == 0 and found["step_slips"] == 0
    assert found["band_step_error_deg"] < 45


def test_a_sudden_step_slips(tmp_path):
    result, record = run_ramp(tmp_path, 0.3e-9)
    found = bench.report(result, record, window=rtl_parameters()["HOLDOFF_CYCLES"])
    assert found["step_slips"] > 0 and found["band_step_error_deg"] > 90
