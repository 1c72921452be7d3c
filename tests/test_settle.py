import shutil

import numpy as np
import pytest

from benches import common, settle
from tests.test_cosim import field_changes, startup, write_vcd
from vesra import cosim, measure, spice

CURVE = np.linspace(3.2e9, 4.8e9, len(settle.FIT_POINTS))
TOOLS = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                           reason="needs iverilog and ngspice")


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
    monkeypatch.setenv("SIGNOFF_RFAC", "1.0")
    monkeypatch.setenv("SIGNOFF_CFAC", "1.0")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return tmp_path


@pytest.mark.parametrize("ref_delay", [0.0, 1.3e-9, 3.99e-9])
def test_the_loop_closes_on_the_first_reference_edge_after_the_release(ref_delay):
    rises = ref_delay + common.PERIOD * np.arange(20)
    start = settle.reset_release(ref_delay)
    counted = rises[rises > start]
    assert start > common.SUPPLY_RAMP
    assert counted[settle.RELEASE_EDGE - 1] == pytest.approx(rises[rises >= settle.RELEASE - 1e-15][0])
    assert settle.RELEASE <= counted[settle.RELEASE_EDGE - 1] < settle.RELEASE + common.PERIOD


@pytest.mark.parametrize("ref_delay", [0.0, 1.3e-9, 3.99e-9])
def test_writes_fall_on_the_third_and_fourth_edges_after_reset(corner, ref_delay):
    rises = ref_delay + common.PERIOD * np.arange(20)
    counted = rises[rises > settle.reset_release(ref_delay)]
    found = settle.writes(ref_delay, 7)
    assert [address for _, address, _ in found] == [settle.BAND_ADDRESS, settle.CTRL_ADDRESS]
    assert [data for _, _, data in found] == [7, 0b1011]
    assert found[0][0] == pytest.approx(counted[2] + settle.EDGE / 2)
    assert found[1][0] == pytest.approx(counted[3] + settle.EDGE / 2)


def test_controller_ports_in_order(corner):
    text = "\n".join(settle.controller_lines("c.vvp", corner, 0.0, 7))
    ports = text.split("Actrl [")[1].split("]")[0].split()
    assert ports[0] == "in_19" and ports[-1] == "in_0" and len(ports) == cosim.IN_WIDTH
    outputs = text.split("Actrl [")[1].split("[")[1].split("]")[0].split()
    assert outputs[0] == "out_38" and outputs[-1] == "out_0"
    # the register port comes from bench sources, the window inputs from the window's monitor
    assert "[reg_we_0 reg_addr_0 reg_addr_1 reg_addr_2 reg_wdata_0 reg_wdata_1 reg_wdata_2 reg_wdata_3] " \
           "[in_6 in_7 in_8 in_9 in_10 in_11 in_12 in_13]" in text
    sensed = text.split("Asense [")[1]
    nodes, bits = sensed.split("]")[0].split(), sensed.split("[")[1].split("]")[0].split()
    assert dict(zip(nodes, bits))["WIN_HI"] == "in_18" and dict(zip(nodes, bits))["WIN_LO"] == "in_19"
    assert "Aport17 in_17 port_low" in text and "RESET_CTRL" not in text
    drive = text.split("Adrive [")[1]
    sources, nodes = drive.split("]")[0].split(), drive.split("[")[1].split("]")[0].split()
    assert dict(zip(sources, nodes)) == {"out_0": "BIAS_EN_D", "out_1": "PRESET_D", "out_2": "CP_EN_D",
                                         "out_3": "RSTB_D", "out_9": "CP_CODE_0_D", "out_13": "CP_CODE_4_D",
                                         "out_10": "CP_CODE_1_D", "out_11": "CP_CODE_2_D", "out_12": "CP_CODE_3_D",
                                         "out_38": "DIV_RSTB_D"}
    assert "BPRESET PRESET 0 V=v(PRESET_D)*v(VDD)/0.7" in text
    assert "delay=2e-11" in text


def test_every_input_bit_is_driven_once(corner):
    text = "\n".join(settle.controller_lines("c.vvp", corner, 0.0, 7) + settle.divider_lines(CURVE, "r", "in_2"))
    driven = []
    for line in text.split("\n"):
        if line.startswith("A") and not line.startswith("Actrl"):
            words = line.replace("[", " ").replace("]", " ").split()
            driven += [word for word in words[1:-1] if word.startswith("in_")]
    assert sorted(driven) == sorted(cosim.in_node(bit) for bit in range(cosim.IN_WIDTH))


def digital_deck(ref_delay, band):
    """The controller's and the divider's lines around ideal sources in place of the transistor blocks."""
    return "\n".join([
        f"VREF REF 0 PULSE(0 0.7 {ref_delay} 20p 20p 1.98n 4n)",
        "VDD VDD 0 0.7",
        "VLOCK LOCK 0 0.7",
        "VHI VT_HI 0 0",
        "VLO VT_LO 0 0",
        "VWHI WIN_HI 0 0",
        "VWLO WIN_LO 0 0",
        "VTUNE VTUNE 0 0.35",
        "RLOAD V 0 1meg",
    ])


@TOOLS
def test_controller_in_ngspice(corner):
    vvp = cosim.build_controller(corner, {"PRESET_CYCLES": settle.PRESET_CYCLES})
    library = cosim.ivlng_folder()
    ref_delay, band = 1.3e-9, 7
    stop = settle.RELEASE + 400e-9
    body = "\n".join([digital_deck(ref_delay, band), *settle.controller_lines(vvp, library, ref_delay, band),
                      *settle.divider_lines(CURVE, cosim.out_node(38), cosim.in_node(2))])
    waves = spice.run("settle", body, ["v(cp_en)", "v(preset)", "v(v)"], stop, step=10e-12, largest=50e-12,
                      digital=[cosim.out_node(bit) for bit in range(cosim.OUT_WIDTH)])
    cosim.check_log(corner, "settle")
    figures, release = settle.controller_figures(corner, band, stop)
    assert figures["unknown_outputs"] == 0 and figures["band_changes"] == 0
    # LOCK held high: locked after 64 clean cycles and the synchronisers, read back one cycle later
    assert figures["ctrl_locked"] == 1
    assert 64 * common.PERIOD * 1e9 < figures["ctrl_locked_ns"] < 72 * common.PERIOD * 1e9
    rises = measure.crossings(waves["time"], waves["v(cp_en)"], 0.35, "rise")
    # the first reference rise after the release (37.3 ns), through the bridges and the flops' delay
    assert rises.size == 1 and 37.3e-9 < rises[0] < 37.4e-9 and 37.3e-9 < release < 37.36e-9
    assert measure.crossings(waves["time"], waves["v(preset)"], 0.35, "fall")[0] == pytest.approx(rises[0])
    # V held until the divider's release, running after it
    v_rises = measure.crossings(waves["time"], waves["v(v)"], 0.35, "rise")
    assert v_rises.size > 50 and v_rises[0] > release


def divider_deck(hold_from, hold_to):
    """The behavioural divider at 250 MHz with its reset held low from hold_from to hold_to."""
    return "\n".join([
        "VDD VDD 0 0.7",
        "VTUNE VTUNE 0 0.35",
        f"VRST RST 0 PWL(0 0.7 {hold_from} 0.7 {hold_from + 20e-12} 0 {hold_to} 0 {hold_to + 20e-12} 0.7)",
        "Arst [RST] [rst_d] sense",
        ".model sense adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)",
        *settle.divider_lines(np.full(len(settle.FIT_POINTS), settle.N * 250e6) + np.arange(5) * 1e3, "rst_d",
                              "fbm_d"),
        "Afbm [fbm_d] [FBM] fbmout",
        ".model fbmout dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)",
        "RLOAD V 0 1meg",
    ])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
@pytest.mark.parametrize("hold", [(50e-9, 150e-9), (51e-9, 149e-9)])
def test_divider_reset_stops_v_and_fb_mon(corner, hold):
    waves = spice.run("divider_hold", divider_deck(*hold), ["v(v)", "v(fbm)"], 250e-9, step=10e-12, largest=50e-12)
    t = waves["time"]
    for node, period in (("v(v)", 4e-9), ("v(fbm)", 32e-9)):
        moves = np.sort(np.concatenate([measure.crossings(t, waves[node], 0.35, "rise"),
                                        measure.crossings(t, waves[node], 0.35, "fall")]))
        # at most one edge as the latch closes, none while held, and running again after the release
        held = moves[(moves > hold[0] + 0.1e-9) & (moves < hold[1])]
        assert held.size == 0, node
        assert np.count_nonzero(moves < hold[0]) >= 50e-9 / period
        assert np.count_nonzero(moves > hold[1]) >= 2 * (100e-9 / period) - 2
        level = waves[node][(t > hold[0] + 1e-9) & (t < hold[1])]
        assert np.ptp(level) < 1e-3
    # V runs at f/N and FB_MON at an eighth of that, before and after the hold
    rises = measure.crossings(t, waves["v(v)"], 0.35, "rise")
    assert np.diff(rises[rises > hold[1] + 5e-9]) == pytest.approx(4e-9, rel=1e-3)
    rises = measure.crossings(t, waves["v(fbm)"], 0.35, "rise")
    assert np.diff(rises[rises < hold[0]]) == pytest.approx(32e-9, rel=1e-3)


def test_divider_start_checked(corner):
    t = np.linspace(0, 60e-9, 60001)
    release = 30e-9

    def square(first_edge):
        return np.where((t < first_edge) | (((t - first_edge) // 2e-9) % 2 == 1), 0.7, 0.0)

    settle.check_divider_start(t, square(31.3e-9), release)
    with pytest.raises(measure.MeasureError, match="at the divider's release"):
        settle.check_divider_start(t, square(30.1e-9), release)
    early = square(31.3e-9)
    early[(t > 10e-9) & (t < 12e-9)] = 0.0
    with pytest.raises(measure.MeasureError, match="while the divider was held"):
        settle.check_divider_start(t, early, release)


def test_a_broken_rtl_build_fails(corner, monkeypatch):
    monkeypatch.setattr(cosim, "RTL", cosim.RTL[:-1])
    with pytest.raises(spice.SpiceError, match="iverilog failed"):
        cosim.build_controller(corner, {"PRESET_CYCLES": 3})
    monkeypatch.setattr(cosim, "RTL", cosim.RTL + ["none.sv"])
    with pytest.raises(spice.SpiceError, match="none.sv is missing"):
        cosim.build_controller(corner, {})
    monkeypatch.setattr(shutil, "which", lambda tool: None)
    with pytest.raises(spice.SpiceError, match="iverilog is not on PATH"):
        cosim.build_controller(corner, {})


def test_a_missing_shim_fails(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "lib" / "ngspice").mkdir(parents=True)
    (tmp_path / "bin" / "ngspice").write_text("")
    for name in ("ivlng.so", "libvvp.so"):
        (tmp_path / "lib" / "ngspice" / name).write_text("")
    monkeypatch.setattr(shutil, "which", lambda tool: str(tmp_path / "bin" / tool))
    with pytest.raises(spice.SpiceError, match="ivlng.vpi is missing"):
        cosim.ivlng_folder()
    (tmp_path / "lib" / "ngspice" / "ivlng.vpi").write_text("")
    assert cosim.ivlng_folder() == tmp_path / "lib" / "ngspice"


def test_cosim_failures_in_the_log_fail(tmp_path):
    (tmp_path / "settle.log").write_text("d_cosim failed to load simulation binary x.\n")
    with pytest.raises(spice.SpiceError, match="co-simulation failed"):
        cosim.check_log(tmp_path, "settle")
    (tmp_path / "settle.log").write_text("Warning: mismatched XSPICE/co-simulator input counts: 17/18.\n")
    with pytest.raises(spice.SpiceError, match="co-simulation failed"):
        cosim.check_log(tmp_path, "settle")
    with pytest.raises(FileNotFoundError):
        cosim.check_log(tmp_path, "other")


def released(band=7, lock_at=400e-9, release=36e-9):
    """startup() with the release at the given time and DIV_RSTB rising with CP_EN."""
    changes = [(release if 27e-9 < when < 29e-9 else when, bit, value)
               for when, bit, value in startup(band=band, lock_at=lock_at)]
    return changes + field_changes(release, "DIV_RSTB", 1)


def test_run_length_follows_the_filter(monkeypatch):
    for rfac, cfac, after in ((1.2, 1.2, settle.AFTER), (1.0, 1.0, settle.AFTER_FAST_PASSIVES),
                              (0.8, 0.8, settle.AFTER_FAST_PASSIVES), (1.0, 1.2, settle.AFTER)):
        monkeypatch.setenv("SIGNOFF_RFAC", str(rfac))
        monkeypatch.setenv("SIGNOFF_CFAC", str(cfac))
        assert settle.run_length() == after
    monkeypatch.delenv("SIGNOFF_RFAC")
    with pytest.raises(KeyError):
        settle.run_length()


def test_controller_figures_from_the_vcd(tmp_path):
    stop = settle.RELEASE + settle.AFTER
    write_vcd(tmp_path / "settle.vcd", released())
    figures, release = settle.controller_figures(tmp_path, 7, stop)
    assert figures == {"ctrl_locked": 1, "ctrl_locked_ns": pytest.approx(400 - settle.RELEASE * 1e9), "band_changes": 0,
                       "unknown_outputs": 0}
    assert release == pytest.approx(36e-9)
    figures, _ = settle.controller_figures(tmp_path, 8, stop)
    assert figures["band_changes"] == 1
    write_vcd(tmp_path / "settle.vcd", released(lock_at=None))
    figures, _ = settle.controller_figures(tmp_path, 7, stop)
    assert figures["ctrl_locked"] == 0 and np.isnan(figures["ctrl_locked_ns"])


def test_a_late_or_missing_release_fails(tmp_path):
    write_vcd(tmp_path / "settle.vcd", released(release=44e-9))
    with pytest.raises(measure.MeasureError, match="enabled the pump at 44"):
        settle.controller_figures(tmp_path, 7, 636e-9)
    never = [change for change in released() if change[0] != 36e-9]
    write_vcd(tmp_path / "settle.vcd", never)
    with pytest.raises(measure.MeasureError, match="never enabled"):
        settle.controller_figures(tmp_path, 7, 636e-9)
    late_divider = [change for change in released() if change[1] != 38] + field_changes(40e-9, "DIV_RSTB", 1)
    write_vcd(tmp_path / "settle.vcd", late_divider)
    with pytest.raises(measure.MeasureError, match="different edges"):
        settle.controller_figures(tmp_path, 7, 636e-9)


def run_main(monkeypatch, corner, loop_locked, controller, step=None):
    asked = {}

    def fake_step(name, deck, release, after, step_deg, r_node, v_node, lock_node, extra=(), largest=5e-12,
                  digital=()):
        asked.update(name=name, release=release, after=after, largest=largest, text=deck(1e-9), digital=digital,
                     v_node=v_node, extra=extra)
        return {"locked": loop_locked}, {"time": np.zeros(2), "v(v)": np.zeros(2)}

    monkeypatch.setattr(common, "find_band", lambda target: 7)
    monkeypatch.setattr(common, "tuning_curve", lambda band, points: CURVE)
    monkeypatch.setattr(common, "phase_step", step or fake_step)
    monkeypatch.setattr(cosim, "build_controller", lambda folder, parameters: corner / "controller.vvp")
    monkeypatch.setattr(cosim, "ivlng_folder", lambda: corner)
    monkeypatch.setattr(cosim, "check_log", lambda folder, name: None)
    monkeypatch.setattr(settle, "controller_figures", lambda folder, band, stop: (dict(controller), 36e-9))
    monkeypatch.setattr(settle, "check_divider_start", lambda time, v, release: None)
    settle.main()
    return asked


GOOD = {"ctrl_locked": 1, "ctrl_locked_ns": 300.0, "band_changes": 0, "unknown_outputs": 0}


def test_closed_run_steps(monkeypatch, corner, capsys):
    asked = run_main(monkeypatch, corner, 1, GOOD)
    assert asked["largest"] == pytest.approx(50e-12)
    assert asked["after"] == pytest.approx(450e-9) and asked["release"] == pytest.approx(settle.RELEASE)
    assert "chgtol=3e-16" in asked["text"] and "d_cosim" in asked["text"]
    assert len(asked["digital"]) == cosim.OUT_WIDTH
    # the transistor blocks take their controls from the controller, not from fixed sources
    for name in ("BIAS_EN", "PRESET", "CP_EN", "RSTB", "CP_CODE_4"):
        assert f"\nV{name} " not in asked["text"]
    # the divider is held by the controller's DIV_RSTB, and the phase is placed on the free oscillator
    assert "Ahold DIVOSC out_38 NULL NULL DIVOUT NULL hold" in asked["text"]
    assert "Afbmon DIVOUT in_2 fbmon" in asked["text"]
    assert asked["v_node"] == "v(vfree)" and "v(v)" in asked["extra"]
    captured = capsys.readouterr()
    assert "locked = 1" in captured.out
    assert "BAND = 7 and CTRL = 0b1011" in captured.err


def stopping_step(failures, message):
    tolerances = []

    def fake_step(name, deck, *args, **kwargs):
        text = deck(1e-9)
        tolerances.append(text.split("chgtol=")[1].split()[0])
        if len(tolerances) <= failures:
            raise spice.SpiceError(message)
        return {"locked": 1}, {"time": np.zeros(2), "v(v)": np.zeros(2)}

    return fake_step, tolerances


def test_a_stopped_run_is_made_again_at_the_tight_tolerance(monkeypatch, corner, capsys):
    fake_step, tolerances = stopping_step(1, "settle: ngspice failed (doAnalyses: TRAN:  Timestep too small)")
    run_main(monkeypatch, corner, 1, GOOD, fake_step)
    assert tolerances == ["3e-16", "1e-16"]
    assert "run again at 1e-16" in capsys.readouterr().err


def test_ff_starts_at_the_loose_tolerance_too(monkeypatch, corner):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    fake_step, tolerances = stopping_step(0, "")
    run_main(monkeypatch, corner, 1, GOOD, fake_step)
    assert tolerances == ["3e-16"]


def test_other_failures_and_a_second_stop_are_not_retried(monkeypatch, corner):
    fake_step, tolerances = stopping_step(1, "settle: ngspice failed (Error: unknown subckt)")
    with pytest.raises(spice.SpiceError, match="unknown subckt"):
        run_main(monkeypatch, corner, 1, GOOD, fake_step)
    assert tolerances == ["3e-16"]
    fake_step, tolerances = stopping_step(2, "settle: ngspice failed (Timestep too small)")
    with pytest.raises(spice.SpiceError, match="too small"):
        run_main(monkeypatch, corner, 1, GOOD, fake_step)
    assert tolerances == ["3e-16", "1e-16"]


@pytest.mark.parametrize("change", [{"ctrl_locked": 0}, {"band_changes": 1}, {"unknown_outputs": 3}])
def test_locked_needs_the_controller(monkeypatch, corner, capsys, change):
    run_main(monkeypatch, corner, 1, GOOD | change)
    assert "locked = 0" in capsys.readouterr().out


def test_locked_needs_the_loop(monkeypatch, corner, capsys):
    run_main(monkeypatch, corner, 0, GOOD)
    assert "locked = 0" in capsys.readouterr().out
