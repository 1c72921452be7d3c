import numpy as np
import pytest

from benches import noise as bench
from vesra import measure, spice

RAW = """Title: * noise_ring_00
Date: Mon Jan  1 00:00:00  2024
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xvco.xring.nmringn2\tvoltage-density
\t3\tonoise_n.xvco.xring.nmringn2_1overf\tvoltage-density
\t4\tonoise_n.xvco.xring.nmringn2_id\tvoltage-density
Values:
 0\t1.000000000000000e+06
\t3.0e-12
\t2.0e-12
\t1.0e-12
\t1.5e-12

 1\t1.000000000000000e+07
\t2.5e-12
\t1.6e-12
\t3.0e-13
\t1.5e-12

"""

AC = """Title: * noise_loop
Date: Mon Jan  1 00:00:00  2024
Plotname: AC Analysis
Flags: complex
No. Variables: 2
No. Points: 1
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tv(vtune)\tvoltage
Values:
 0\t1.0e+06,0.0
\t2.0e+03,-1.5e+03

"""


def test_raw_reader_and_device_densities(tmp_path):
    path = tmp_path / "ring_p00.raw"
    path.write_text(RAW)
    vectors = bench.read_raw(path, "Noise Spectral Density Curves")
    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    devices = bench.device_densities(vectors)
    assert list(devices) == ["n.xvco.xring.nmringn2"]
    total, flicker = devices["n.xvco.xring.nmringn2"]
    assert total == pytest.approx([4e-24, 2.56e-24])
    assert flicker == pytest.approx([1e-24, 9e-26])
    path.write_text(AC)
    ac = bench.read_raw(path, "AC Analysis")
    assert ac["v(vtune)"][0] == pytest.approx(2e3 - 1.5e3j)


def test_raw_reader_refuses_garbled_files(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_text(RAW[:RAW.index(" 1\t1.0000")])
    with pytest.raises(spice.SpiceError, match="cut short|do not match"):
        bench.read_raw(path, "Noise Spectral Density Curves")
    path.write_text(RAW.replace("3.0e-13", "nan"))
    with pytest.raises(spice.SpiceError):
        bench.read_raw(path, "Noise Spectral Density Curves")
    path.write_text(RAW.replace("3.0e-13", "x"))
    with pytest.raises(spice.SpiceError, match="garbled"):
        bench.read_raw(path, "Noise Spectral Density Curves")
    path.write_text(RAW)
    with pytest.raises(spice.SpiceError, match="not 'AC Analysis'"):
        bench.read_raw(path, "AC Analysis")
    with pytest.raises(spice.SpiceError, match="not written"):
        bench.read_raw(tmp_path / "absent.raw", "AC Analysis")
    with pytest.raises(spice.SpiceError, match="no device"):
        bench.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def inverter_chain(delays, period=1e-9, edge=20e-12, cycles=3):
    """Waveforms of a chain of inverters with the given delays, each node swinging 0 to 0.7 V."""
    t = np.arange(0, cycles * period, 1e-12)
    waves = {"time": t}
    shift, invert = 0.0, False
    for k, delay in enumerate([0.0, *delays]):
        shift += delay
        phase = ((t - shift) % period) / period
        square = np.clip((np.minimum(phase, 1 - phase) * period - period / 4) / edge + 0.5, 0, 1)
        waves[f"v(n{k})"] = 0.7 * (1 - square if invert else square)
        invert = not invert
    return waves


def test_stage_delays_of_a_known_chain():
    delays = [12e-12, 30e-12, 7e-12]
    waves = inverter_chain(delays)
    path = ("n0", "n1", "n2", "n3")
    found, inputs = bench.stage_delays(waves, path, "rise", 0.2e-9)
    assert found == pytest.approx(delays, abs=0.2e-12)
    # each input is a 20 ps ramp, so it has moved 0.7 V * delay / 20 ps past mid-swing, up to the rail
    assert inputs == pytest.approx([0.7, 0.0, 0.35 + 0.7 * 7 / 20], abs=0.01)
    falling, _ = bench.stage_delays(waves, path, "fall", 0.2e-9)
    assert falling == pytest.approx(delays, abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        bench.stage_delays(waves, path, "rise", 2.99e-9)


def pair(value):
    return np.array(value, dtype=float), np.zeros(np.shape(value))


def test_switched_group_folds_each_device():
    pump = {
        "up": {"baseband": {"n.xpump.a": pair([4.0]), "n.xpump.b": pair([1.0])},
               "harmonics": {"n.xpump.a": pair([1.0, 1.0, 1.0]), "n.xpump.b": pair([1.0, 1.0, 1.0])}},
        "dn": {"baseband": {"n.xpump.a": pair([0.0]), "n.xpump.b": pair([1.0])},
               "harmonics": {"n.xpump.a": pair([0.0, 0.0, 0.0]), "n.xpump.b": pair([1.0, 1.0, 1.0])}},
    }
    # a is seen in UP only; b in both states, where its slow noise cancels and its fast noise adds
    window = 2 * (1 + 1 / 9) / np.pi ** 2
    total = bench.switched_group(pump, lambda name: ".xpump." in name, 0.5)
    assert total == pytest.approx(1.0 + window * 1 + window * 4)
    del pump["dn"]["harmonics"]["n.xpump.b"]
    with pytest.raises(measure.MeasureError):
        bench.switched_group(pump, lambda name: ".xpump." in name, 0.5)
    with pytest.raises(measure.MeasureError):
        bench.grouped(pump["up"]["baseband"], lambda name: ".xbias." in name)


def test_failed_operating_point_lines_are_caught():
    assert bench.FAILED_POINT.search("NOISE operating point failed -")
    assert bench.FAILED_POINT.search("DC solution failed -")
    assert not bench.FAILED_POINT.search("Warning: Dynamic gmin stepping failed")


RING_UNITS = "".join(f"NMUNIT{k}_{phase} X{k} P{phase} X{k} VSS nmos_slvt l=100n nfin={52 - 2 * k}\n"
                     for k in range(15) for phase in range(3))


def test_unit_sizes_from_the_ring_netlist():
    sizes = bench.unit_sizes("NMFIXED0 VSS P0 VSS VSS nmos_slvt l=100n nfin=100\n" + RING_UNITS)
    assert sizes.tolist() == [52 - 2 * k for k in range(15)]
    # the ring's netlist can be included twice
    assert bench.unit_sizes(RING_UNITS + RING_UNITS).tolist() == sizes.tolist()
    with pytest.raises(measure.MeasureError):
        bench.unit_sizes(RING_UNITS.replace("NMUNIT14_2", "NMOTHER"))
    with pytest.raises(measure.MeasureError):
        bench.unit_sizes(RING_UNITS.replace("P1 X3 VSS nmos_slvt l=100n nfin=46", "P1 X3 VSS nmos_slvt l=100n nfin=47"))
    with pytest.raises(measure.MeasureError):
        bench.unit_sizes("")


def test_unit_groups_split_in_and_out_units():
    levels = np.array([0.69] * 7 + [1e-4] * 8)
    low, high = bench.unit_groups(levels, 0.7)
    assert low.tolist() == list(range(7, 15)) and high.tolist() == list(range(7))
    only, = bench.unit_groups(np.full(15, 2e-3), 0.7)
    assert only.tolist() == list(range(15))
    with pytest.raises(measure.MeasureError, match="apart"):
        bench.unit_groups(np.where(np.arange(15) == 3, 0.05, 1e-4), 0.7)
    with pytest.raises(measure.MeasureError):
        bench.unit_groups(levels[:-1], 0.7)


def test_unit_gains_from_a_known_linear_ring():
    sizes = np.array([52 - 2 * k for k in range(15)], dtype=float)
    levels = np.array([0.69] * 7 + [1e-4] * 8)
    groups = bench.unit_groups(levels, 0.7)
    # each unit in moves the frequency by 0.02 GHz/V a fin, the units out by nothing
    each = np.where(levels < 0.35, 0.02e9 * sizes, 0.0)
    rows = bench.unit_staircase(levels, groups)
    assert rows.shape == (5, 15)
    frequencies = 4e9 + (rows - levels) @ each
    gains = bench.group_gains(frequencies, groups)
    assert gains == pytest.approx([each.sum(), 0.0], abs=1e3)
    assert bench.unit_gains(gains, groups, sizes) == pytest.approx(each, abs=1e3)
    # the groups' gains are told apart when they differ
    each_out = np.where(levels < 0.35, 0.0, 0.01e9 * sizes)
    gains = bench.group_gains(4e9 + (rows - levels) @ each_out, groups)
    assert gains == pytest.approx([0.0, each_out.sum()], abs=1e3)
    with pytest.raises(measure.MeasureError):
        bench.group_gains(frequencies[:-1], groups)
    with pytest.raises(measure.MeasureError):
        bench.unit_gains(gains[:1], groups, sizes)


def test_unit_windows_sit_between_the_staircase_edges():
    from benches import vco
    period = 250e-12
    hold, windows, stop = bench.unit_timing(3, period)
    edges = [vco.START + (i + 1) * hold for i in range(2)]
    frequencies = [4.0e9, 4.1e9, 3.9e9]
    t = np.arange(0, stop, 1e-12)
    # the ring's frequency steps at each edge of the staircase
    rate = np.select([t < edges[0], t < edges[1]], frequencies[:2], frequencies[2])
    phase = np.cumsum(rate) * 1e-12
    wave = 0.25 + 0.25 * np.sin(2 * np.pi * phase)
    found = [f for f, _ in vco.level_figures(t, wave, windows, bench.UNIT_CYCLES)]
    assert found == pytest.approx(frequencies, rel=2e-4)
    assert all(first >= vco.START for first, _ in windows) and windows[-1][1] <= stop


def test_flicker_exponents_skip_rounding_residue():
    first = np.array([[1e-24, 4e-24], [2e-24, 0.0], [0.0, 1e-101], [1e-101, 3e-105]])
    second = np.array([[1e-25, 4e-25], [2e-26, 0.0], [1e-105, 0.0], [0.0, 1e-300]])
    # a 1/f device, a 1/f^2 device, and two that carry no current
    assert bench.flicker_exponents(first, second) == pytest.approx([1.0, 2.0, 1.0, 1.0])
    assert bench.flicker_exponents(second[:2], first[:2]) == pytest.approx([-1.0, -2.0])


def test_node_voltages_of_an_operating_point():
    names = ["v(xvco.p0)", "v(xvco.xring.x7)", "i(vf_p0)", "v(n.xvco.xring.nmunit4_0#t)", "vdd#branch"]
    assert [bench.node_voltage(name) for name in names] == [True, True, False, False, False]


def test_seed_operating_point_uses_klu_and_noise_runs_sparse(monkeypatch, tmp_path):
    calls = []

    def fake_simulate(name, body, control, options=bench.OPTIONS):
        calls.append((name, options))
        return tmp_path

    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(bench, "simulate", fake_simulate)
    monkeypatch.setattr(bench, "forced_ring", lambda band, vtune, levels, units=None: "* ring")
    monkeypatch.setattr(bench, "read_raw", lambda path, plot: {"v(xvco.p0)": np.array([0.31]),
                                                                "i(vf_p0)": np.array([1e-6])})
    deck = bench.seeded_ring("noise_ring_00", 7, 0.34, {})
    assert calls == [("noise_ring_00_seed", bench.SEED_OPTIONS)]
    assert "klu" in bench.SEED_OPTIONS and "sparse" not in bench.SEED_OPTIONS
    assert "sparse" in bench.OPTIONS
    assert ".nodeset v(xvco.p0)=0.31" in deck and "vf_p0" not in deck


def test_only_a_sweep_after_a_solved_point_lifts_noopiter():
    first = bench.noise_control("v(SENSE_P)", "VNIN", "dec 1 1e6 1e10", "p.raw", solved=False)
    again = bench.noise_control("v(SENSE_R)", "VNIN", "dec 1 1e6 1e10", "r.raw")
    assert "noopiter" in bench.OPTIONS
    assert first == ["noise v(SENSE_P) VNIN dec 1 1e6 1e10 1", "setplot previous", "write p.raw", "destroy all"]
    assert again == ["option noopiter=0", "noise v(SENSE_R) VNIN dec 1 1e6 1e10 1", "setplot previous",
                     "write r.raw", "destroy all"]


def test_ring_deck_solves_its_first_point_from_gmin_stepping(monkeypatch, tmp_path):
    controls = []
    monkeypatch.setattr(bench, "seeded_ring", lambda name, band, vtune, levels: "* ring")
    monkeypatch.setattr(bench, "simulate", lambda name, body, control: controls.append(control) or tmp_path)
    monkeypatch.setattr(bench, "read_raw", lambda path, plot: (_ for _ in ()).throw(measure.MeasureError("stop")))
    with pytest.raises(measure.MeasureError):
        bench.ring_noise(7, 0.34, np.zeros(1), {node: [0.3] for node in bench.RING_NODES}, 4e9)
    first = controls[0]
    assert first[0].startswith("noise v(SENSE_P)") and first.index("option noopiter=0") > first.index("write ring_p00.raw")


def test_seed_without_nodes_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    monkeypatch.setattr(bench, "simulate", lambda name, body, control, options=bench.OPTIONS: tmp_path)
    monkeypatch.setattr(bench, "forced_ring", lambda band, vtune, levels, units=None: "* ring")
    monkeypatch.setattr(bench, "read_raw", lambda path, plot: {"i(vf_p0)": np.array([1e-6])})
    with pytest.raises(measure.MeasureError):
        bench.seeded_ring("noise_ring_00", 7, 0.34, {})


# Stages traced by net through the detector, the divider and CK0's receiver

LIBRARY = """.subckt inv A Y VDD VSS nfn=1 nfp=1
M1 Y A VSS VSS nmos_rvt l=20n nfin={nfn}
M2 Y A VDD VDD pmos_rvt l=20n nfin={nfp}
.ends
.subckt nand2 A B Y VDD VSS nfn=1 nfp=1
N1 Y A mid VSS nmos_rvt l=20n nfin={nfn}
N2 mid B VSS VSS nmos_rvt l=20n nfin={nfn}
N3 Y A VDD VDD pmos_rvt l=20n nfin={nfp}
N4 Y B VDD VDD pmos_rvt l=20n nfin={nfp}
.ends
.subckt cell VDD VSS A B Q
x1 A B S VDD VSS nand2 nfn=3 nfp=2
x2 S Q VDD VSS inv nfn=4 nfp=5
.ends
.end
"""


@pytest.fixture
def one_block(monkeypatch):
    monkeypatch.setattr(bench, "BLOCKS", {"detector": ("cell", "xc", ("vdd", "0", "a", "b", "q"))})


def test_plan_finds_each_stage_through_gate_instances(one_block):
    plans, recorded = bench.plan_paths(LIBRARY, [("detector", ("R rise",), "rise", ("a", "xc.s", "q"))])
    stages = plans[0]["stages"]
    assert [(stage["output"], stage["input"]) for stage in stages] == [("s", "a"), ("q", "s")]
    assert sorted(name for name, _, _, _ in stages[0]["elements"]) == ["Nx1_N1", "Nx1_N2", "Nx1_N3", "Nx1_N4"]
    assert stages[0]["reads"] == {"a": "a", "b": "b"}
    assert stages[1]["reads"] == {"s": "xc.s"}
    assert recorded == {"detector": ["a", "b", "q", "xc.s"]}


@pytest.mark.parametrize("path", [
    ("nothing", ("R rise",), "rise", ("a", "xc.s")),       # no such block
    ("detector", ("R rise",), "up", ("a", "xc.s")),        # no such edge
    ("detector", ("X rise",), "rise", ("a", "xc.s")),      # times neither R nor V
    ("detector", (), "rise", ("a", "xc.s")),               # times nothing
    ("detector", ("R rise",), "rise", ("a",)),             # no stage
    ("detector", ("R rise",), "rise", ("b", "q")),         # Q's gate does not read B
    ("detector", ("R rise",), "rise", ("xc.s", "a")),      # nothing drives A, stages swapped
    ("detector", ("R rise",), "rise", ("a", "xd.s")),      # a net of another instance
])
def test_garbled_or_wrong_paths_fail(one_block, path):
    with pytest.raises(measure.MeasureError):
        bench.plan_paths(LIBRARY, [path])


def test_no_path_or_a_netlist_without_the_cell_fails(one_block):
    with pytest.raises(measure.MeasureError):
        bench.plan_paths(LIBRARY, [])
    with pytest.raises(measure.MeasureError):
        bench.plan_paths(LIBRARY.replace(".subckt cell", ".subckt other"), [("detector", ("R rise",), "rise",
                                                                              ("a", "xc.s"))])


def test_path_crossings_of_a_known_chain():
    delays = [12e-12, 30e-12, 7e-12]
    waves = inverter_chain(delays)
    nets = ("n0", "n1", "n2", "n3")
    for edge, flipped in (("rise", "fall"), ("fall", "rise")):
        rows, directions = bench.path_crossings(waves, nets, edge, 0.2e-9)
        assert directions == [edge, flipped, edge, flipped]
        assert len(rows) == 3
        assert np.diff(rows, axis=1) == pytest.approx(np.tile(delays, (3, 1)), abs=0.2e-12)
    with pytest.raises(measure.MeasureError):
        bench.path_crossings(waves, ("n0", "n2", "n1", "n3"), "rise", 0.2e-9)
    with pytest.raises(measure.MeasureError):
        bench.path_crossings(waves, nets, "rise", 0.2e-9, longest=20e-12)


@pytest.mark.parametrize("early, late", [(60e-12, 25e-12), (25e-12, 60e-12)])
def test_path_crossings_take_the_last_input_edge(early, late):
    """An input that rises twice before the output falls: the later rise times the stage, in either order
    of the two gaps."""
    t = np.arange(0, 1e-9, 0.5e-12)
    first, second = 0.4e-9, 0.4e-9 + max(early, late) - min(early, late)
    output = 0.4e-9 + max(early, late)

    def step(at, rising=True):
        ramp = np.clip((t - at) / 4e-12, 0, 1)
        return ramp if rising else 1 - ramp

    a = 0.7 * (step(first) - step(first + 5e-12) + step(second))
    waves = {"time": t, "v(a)": a, "v(y)": 0.7 * step(output, rising=False)}
    rows, _ = bench.path_crossings(waves, ("a", "y"), "rise", 0.1e-9)
    assert rows[0, 1] - rows[0, 0] == pytest.approx(min(early, late), abs=1e-12)


def plan(timed, nets=("n0", "n1", "n2"), label="detector"):
    stages = [{"output": b, "input": a, "elements": [], "reads": {a: a}} for a, b in zip(nets[:-1], nets[1:])]
    return {"label": label, "timed": timed, "edge": "rise", "nets": nets, "stages": stages}


def test_shared_stages_count_once_at_full_weight():
    waves = inverter_chain([12e-12, 30e-12])
    runs, starts = {"detector": waves}, {"detector": 0.2e-9}
    stages = bench.traced_stages([plan(("R rise",)), plan(("R fall",), ("n0", "n1"))], runs, starts)
    assert [(stage["net"], stage["chains"]) for stage in stages] == [("n1", 1), ("n2", 2)]
    assert stages[0]["timed"] == {"R rise", "R fall"}
    assert stages[0]["delay"] == pytest.approx(12e-12, abs=0.2e-12)
    assert stages[1]["delay"] == pytest.approx(30e-12, abs=0.2e-12)
    # n1 falls as n2 crosses, 30 ps after n1's own crossing, so it sits at its rail
    assert stages[1]["levels"]["n1"] == pytest.approx(0.0, abs=0.01)
    with pytest.raises(measure.MeasureError, match="both R and V"):
        bench.traced_stages([plan(("R rise",)), plan(("V rise",))], runs, starts)


def test_group_deck_holds_what_the_stage_reads(monkeypatch):
    stage = {"output": "x1/y", "middle": 0.35, "levels": {"a": 0.61, "x1/k": 0.02},
             "reads": {"a": "a", "x1/k": "xc.x1.k"},
             "elements": [("Nx1_N1", "N", ["x1/y", "a", "x1/mid", "vss"], ["nmos_rvt", "nfin=3"]),
                          ("Nx1_N2", "N", ["x1/mid", "x1/k", "0", "vss"], ["nmos_rvt", "nfin=3"]),
                          ("Nx1_N3", "N", ["x1/y", "a", "vdd", "vdd"], ["pmos_rvt", "nfin=2"])]}
    deck = bench.group_deck(stage).split("\n")
    assert "Nx1_N1 G_x1_y G_a G_x1_mid 0 nmos_rvt nfin=3" in deck
    assert "Nx1_N3 G_x1_y G_a VDD VDD pmos_rvt nfin=2" in deck
    assert "VFOUT G_x1_y 0 0.350000" in deck
    assert "VFIN0 G_a 0 0.610000" in deck and "VFIN1 G_x1_k 0 0.020000" in deck
    assert "HSENSE SENSE 0 VFOUT 1" in deck
