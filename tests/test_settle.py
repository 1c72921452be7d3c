import shutil

import numpy as np
import pytest

from benches import common, settle
from tests.test_cosim import startup, write_vcd
from vesra import cosim, measure, spice

CURVE = np.linspace(3.2e9, 4.8e9, len(settle.FIT_POINTS))


@pytest.fixture
def corner(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* digital only\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


@pytest.mark.parametrize("ref_delay", [0.0, 1.3e-9, 3.99e-9])
def test_the_loop_closes_on_the_first_reference_edge_after_the_release(ref_delay):
    rises = ref_delay + common.PERIOD * np.arange(20)
    start = settle.reset_release(ref_delay)
    counted = rises[rises > start]
    assert start > common.SUPPLY_RAMP
    assert counted[settle.RELEASE_EDGE - 1] == pytest.approx(rises[rises >= settle.RELEASE - 1e-15][0])
    assert settle.RELEASE <= counted[settle.RELEASE_EDGE - 1] < settle.RELEASE + common.PERIOD


def test_controller_ports_in_order(corner):
    text = "\n".join(settle.controller_lines("c.vvp", corner, 0.0))
    ports = text.split("Actrl [")[1].split("]")[0].split()
    assert ports[0] == "in_19" and ports[-1] == f"in_{settle.REF_BIT}" and len(ports) == settle.IN_WIDTH
    outputs = text.split("Actrl [")[1].split("[")[1].split("]")[0].split()
    assert outputs[0] == "out_38" and outputs[-1] == "out_0"
    # STATUS is address 4, reg_addr[2] is in_bits[9]
    assert "Atie9 in_9 high" in text and "Atie7 in_7 low" in text and "Atie8 in_8 low" in text
    assert "Atie6 in_6 low" in text and "Atie17 in_17 low" in text
    drive = text.split("Adrive [")[1]
    sources, nodes = drive.split("]")[0].split(), drive.split("[")[1].split("]")[0].split()
    assert dict(zip(sources, nodes)) == {"out_0": "BIAS_EN_D", "out_1": "PRESET_D", "out_2": "CP_EN_D",
                                         "out_3": "RSTB_D", "out_9": "CP_CODE_0_D", "out_13": "CP_CODE_4_D",
                                         "out_10": "CP_CODE_1_D", "out_11": "CP_CODE_2_D", "out_12": "CP_CODE_3_D"}
    assert "BPRESET PRESET 0 V=v(PRESET_D)*v(VDD)/0.7" in text
    assert "delay=2e-11" in text


def digital_deck(vvp, library, ref_delay):
    """The controller's lines around ideal sources in place of the transistor blocks."""
    return "\n".join([
        f"VREF REF 0 PULSE(0 0.7 {ref_delay} 20p 20p 1.98n 4n)",
        "VDD VDD 0 0.7",
        "VLOCK LOCK 0 0.7",
        "VHI VT_HI 0 0",
        "VLO VT_LO 0 0",
        "VCTL VCTL 0 0.35",
        "Aosc VCTL DIVOUT oscillator",
        ".model oscillator d_osc(cntl_array=[0 1] freq_array=[250e6 250e6] rise_delay=1e-12 fall_delay=1e-12)",
        *settle.controller_lines(vvp, library, ref_delay),
        "RLOAD BIAS_EN 0 1meg",
    ])


@pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                    reason="needs iverilog and ngspice")
def test_controller_in_ngspice(corner):
    vvp = settle.build_controller(corner, 7)
    library = settle.ivlng_folder()
    ref_delay = 1.3e-9
    stop = settle.RELEASE + 400e-9
    waves = spice.run("settle", digital_deck(vvp, library, ref_delay), ["v(cp_en)", "v(preset)"], stop,
                      step=10e-12, largest=50e-12, digital=[cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH)])
    settle.check_cosim_log(corner, "settle")
    figures = settle.controller_figures(corner, 7, stop)
    assert figures["unknown_outputs"] == 0 and figures["band_changes"] == 0
    # LOCK held high: locked after 64 clean cycles and the synchronisers, read back one cycle later
    assert figures["ctrl_locked"] == 1
    assert 64 * common.PERIOD * 1e9 < figures["ctrl_locked_ns"] < 72 * common.PERIOD * 1e9
    release = measure.crossings(waves["time"], waves["v(cp_en)"], 0.35, "rise")
    # the first reference rise after the release (29.3 ns), through the bridges and the flops' delay
    assert release.size == 1 and 29.3e-9 < release[0] < 29.4e-9
    assert measure.crossings(waves["time"], waves["v(preset)"], 0.35, "fall")[0] == pytest.approx(release[0])


def test_a_broken_rtl_build_fails(corner, monkeypatch):
    monkeypatch.setattr(settle, "RTL", settle.RTL[:-1])
    with pytest.raises(spice.SpiceError, match="iverilog failed"):
        settle.build_controller(corner, 7)
    monkeypatch.setattr(settle, "RTL", settle.RTL + ["none.sv"])
    with pytest.raises(spice.SpiceError, match="none.sv is missing"):
        settle.build_controller(corner, 7)
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(spice.SpiceError, match="iverilog is not on PATH"):
        settle.build_controller(corner, 7)


def test_a_missing_shim_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "lib" / "ngspice").mkdir(parents=True)
    (tmp_path / "bin" / "ngspice").write_text("")
    for name in ("ivlng.so", "libvvp.so"):
        (tmp_path / "lib" / "ngspice" / name).write_text("")
    monkeypatch.setattr(shutil, "which", lambda tool: str(tmp_path / "bin" / tool))
    with pytest.raises(spice.SpiceError, match="ivlng.vpi is missing"):
        settle.ivlng_folder()
    (tmp_path / "lib" / "ngspice" / "ivlng.vpi").write_text("")
    assert settle.ivlng_folder() == tmp_path / "lib" / "ngspice"


def test_cosim_failures_in_the_log_fail(tmp_path):
    (tmp_path / "settle.log").write_text("d_cosim failed to load simulation binary x.\n")
    with pytest.raises(spice.SpiceError, match="co-simulation failed"):
        settle.check_cosim_log(tmp_path, "settle")
    (tmp_path / "settle.log").write_text("Warning: mismatched XSPICE/co-simulator input counts: 17/18.\n")
    with pytest.raises(spice.SpiceError, match="co-simulation failed"):
        settle.check_cosim_log(tmp_path, "settle")
    with pytest.raises(FileNotFoundError):
        settle.check_cosim_log(tmp_path, "other")


def test_controller_figures_from_the_vcd(tmp_path):
    stop = settle.RELEASE + settle.AFTER
    write_vcd(tmp_path / "settle.vcd", startup(band=7, lock_at=400e-9))
    figures = settle.controller_figures(tmp_path, 7, stop)
    assert figures == {"ctrl_locked": 1, "ctrl_locked_ns": pytest.approx(372.0), "band_changes": 0,
                       "unknown_outputs": 0}
    figures = settle.controller_figures(tmp_path, 8, stop)
    assert figures["band_changes"] == 1
    write_vcd(tmp_path / "settle.vcd", startup(lock_at=None))
    figures = settle.controller_figures(tmp_path, 7, stop)
    assert figures["ctrl_locked"] == 0 and np.isnan(figures["ctrl_locked_ns"])


def test_a_late_or_missing_release_fails(tmp_path):
    late = [(when + 8e-9 if 27e-9 < when < 29e-9 else when, bit, value) for when, bit, value in startup()]
    write_vcd(tmp_path / "settle.vcd", late)
    with pytest.raises(measure.MeasureError, match="enabled the pump at 36"):
        settle.controller_figures(tmp_path, 7, 528e-9)
    never = [change for change in startup() if not 27e-9 < change[0] < 29e-9]
    write_vcd(tmp_path / "settle.vcd", never)
    with pytest.raises(measure.MeasureError, match="never enabled"):
        settle.controller_figures(tmp_path, 7, 528e-9)


def run_main(monkeypatch, corner, loop_locked, controller):
    asked = {}

    def fake_step(name, deck, release, after, step_deg, *nodes, largest=5e-12, digital=(), **_):
        asked.update(name=name, release=release, after=after, largest=largest, text=deck(1e-9), digital=digital)
        return {"locked": loop_locked}, None

    monkeypatch.setattr(common, "find_band", lambda target: 7)
    monkeypatch.setattr(common, "tuning_curve", lambda band, points: CURVE)
    monkeypatch.setattr(common, "phase_step", fake_step)
    monkeypatch.setattr(settle, "build_controller", lambda folder, band: corner / "controller.vvp")
    monkeypatch.setattr(settle, "ivlng_folder", lambda: corner)
    monkeypatch.setattr(settle, "check_cosim_log", lambda folder, name: None)
    monkeypatch.setattr(settle, "controller_figures", lambda folder, band, stop: dict(controller))
    settle.main()
    return asked


GOOD = {"ctrl_locked": 1, "ctrl_locked_ns": 300.0, "band_changes": 0, "unknown_outputs": 0}


def test_closed_run_steps(monkeypatch, corner, capsys):
    asked = run_main(monkeypatch, corner, 1, GOOD)
    assert asked["largest"] == pytest.approx(50e-12)
    assert asked["after"] == pytest.approx(600e-9) and asked["release"] == pytest.approx(settle.RELEASE)
    assert "chgtol=1e-16" in asked["text"] and "d_cosim" in asked["text"]
    assert len(asked["digital"]) == cosim.OUT_WIDTH
    # the transistor blocks take their controls from the controller, not from fixed sources
    for name in ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "CP_CODE_4"):
        assert f"\nV{name} " not in asked["text"]
    assert "locked = 1" in capsys.readouterr().out


@pytest.mark.parametrize("change", [{"ctrl_locked": 0}, {"band_changes": 1}, {"unknown_outputs": 3}])
def test_locked_needs_the_controller(monkeypatch, corner, capsys, change):
    run_main(monkeypatch, corner, 1, GOOD | change)
    assert "locked = 0" in capsys.readouterr().out


def test_locked_needs_the_loop(monkeypatch, corner, capsys):
    run_main(monkeypatch, corner, 0, GOOD)
    assert "locked = 0" in capsys.readouterr().out

