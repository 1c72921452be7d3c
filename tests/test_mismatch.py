import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vesra import mismatch
from vesra.mismatch import MismatchError

CELLS = """* two cells
.subckt inv A Y VDD VSS
NMP Y A VDD VDD pmos_rvt l=20n nfin=2
NMN Y A VSS VSS nmos_rvt l=20n
+ nfin=2
Cw_Y Y VSS {cwire}
.ends
.subckt buf A Y VDD VSS
X1 A M VDD VSS inv
X2 M Y VDD VSS inv
.ends
"""
TOP = ["Xa IN OUTA VDD 0 buf", "Xb IN OUTB VDD 0 buf", "Xc IN OUTC VDD 0 inv", "NBENCH OUT IN 0 0 nmos_rvt l=20n nfin=1"]


def shifts(seed):
    definitions, top = mismatch.uniquify(TOP, mismatch.library(CELLS), seed)
    return mismatch.shifts(definitions), definitions, top


def test_every_instance_gets_its_own_value():
    values, definitions, top = shifts(1)
    # two buffers of two inverters each and one inverter: ten transistors, ten different values
    assert len(values) == 10
    assert len(set(values.values())) == 10
    assert all(abs(value) < 0.2 for value in values.values())


def test_instances_of_one_subcircuit_differ():
    values, definitions, top = shifts(1)
    inverters = [block for block in definitions if block.startswith(".subckt inv__")]
    assert len(inverters) == 5
    first = [value for key, value in values.items() if key.startswith(inverters[0].split()[1] + ".nmn")]
    second = [value for key, value in values.items() if key.startswith(inverters[1].split()[1] + ".nmn")]
    assert first and second and first != second


def test_same_seed_same_values_other_seed_other_values():
    one, _, _ = shifts(1)
    again, _, _ = shifts(1)
    other, _, _ = shifts(2)
    assert list(one.values()) == list(again.values())
    assert all(a != b for a, b in zip(one.values(), other.values()))


def test_draw_depends_on_the_path_only():
    assert mismatch.draw(1, "xpump.xsteer.nmup") == mismatch.draw(1, "XPUMP.XSTEER.NMUP")
    assert mismatch.draw(1, "xpump.xsteer.nmup") != mismatch.draw(1, "xpump.xsteer.nmdn")


def test_draw_has_the_stated_sigma():
    values = np.array([mismatch.draw(1, f"x.n{i}") for i in range(4000)])
    assert np.std(values) == pytest.approx(0.020, rel=0.05)
    assert abs(np.mean(values)) < 0.002


ARRAY = ".subckt array D G VSS\nNMU D G VSS VSS nmos_rvt l=2u nfin=1 m={count}\n.ends\n"


def array_draws(count, seeds=range(2000)):
    cells = mismatch.library(ARRAY.format(count=count))
    return np.array([list(mismatch.shifts(mismatch.uniquify(["Xa D G 0 array"], cells, seed)[0]).values())[0]
                     for seed in seeds])


def test_an_m_line_draws_the_mean_of_its_units():
    # sixteen units in one line: 20 mV / sqrt(16) = 5 mV
    assert np.std(array_draws(16)) == pytest.approx(0.005, rel=0.1)
    assert np.std(array_draws(1)) == pytest.approx(0.020, rel=0.1)
    assert abs(np.mean(array_draws(16))) < 0.0005


def test_an_m_line_keeps_its_count_and_draws_once():
    definitions, _ = mismatch.uniquify(["Xa D G 0 array"], mismatch.library(ARRAY.format(count=16)), 3)
    body = definitions[0].split("\n")
    assert len(body) == 3 and body[1].startswith("NMU D G VSS VSS nmos_rvt l=2u nfin=1 m=16 delvtrand=")
    # the mean of the draws that NMU_0 to NMU_15 would get as lines of their own
    mean = np.mean([mismatch.draw(3, f"xa.nmu_{i}") for i in range(16)])
    assert float(body[1].split("delvtrand=")[1]) == pytest.approx(mean, rel=1e-5)
    assert abs(mean) < 0.1 and mean != mismatch.draw(3, "xa.nmu")


@pytest.mark.parametrize("count", ["0", "-1", "abc", "2.5", "16 m=16"])
def test_an_m_that_is_not_a_count_fails(count):
    with pytest.raises(MismatchError, match="m="):
        array_draws(count, seeds=[1])


def test_top_level_devices_and_other_lines_are_kept():
    values, definitions, top = shifts(1)
    assert top[3] == TOP[3]
    assert top[0].split()[-1].startswith("buf__") and top[2].split()[-1].startswith("inv__")
    assert all("Cw_Y Y VSS {cwire}" in block for block in definitions if block.startswith(".subckt inv__"))
    assert all("nfin=2 delvtrand=" in line for block in definitions for line in block.split("\n")
               if line.startswith("NMN"))


def test_unknown_subcircuit_and_bad_netlists_fail():
    with pytest.raises(MismatchError):
        mismatch.uniquify(["Xa IN OUT VDD 0 nand"], mismatch.library(CELLS), 1)
    with pytest.raises(MismatchError):
        mismatch.library(".subckt inv A Y\nNMN Y A 0 0 nmos_rvt\n")
    with pytest.raises(MismatchError):
        mismatch.library(CELLS, CELLS.replace("nfin=2", "nfin=3"))
    drawn = CELLS.replace("NMP Y A VDD VDD pmos_rvt l=20n nfin=2", "NMP Y A VDD VDD pmos_rvt l=20n nfin=2 delvtrand=0")
    with pytest.raises(MismatchError):
        mismatch.uniquify(TOP, mismatch.library(drawn), 1)
    with pytest.raises(MismatchError):
        mismatch.draw(-1, "x.n")


def test_the_kit_model_takes_the_shift(tmp_path):
    """Two copies of one transistor cell, drawn apart, carry unequal currents in ngspice."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models"
    cell = ".subckt dev D G S\nNM D G S S nmos_rvt l=20n nfin=1\n.ends\n"
    top = ["Xa DA G 0 dev", "Xb DB G 0 dev"]
    definitions, lines = mismatch.uniquify(top, mismatch.library(cell), 1)
    values = list(mismatch.shifts(definitions).values())
    deck = "\n".join(["* delvtrand check", f".include {models / 'ngspice/7nm_TT.pm'}", *definitions, *lines,
                      "VG G 0 0.35", "VA DA 0 0.7", "VB DB 0 0.7", ".control", "op", "print i(VA) i(VB)", ".endc",
                      ".end"])
    currents = printed_currents(deck, tmp_path, models)
    assert len(currents) == 2
    # a larger delvtrand gives the larger current in this kit
    larger = "i(va)" if values[0] > values[1] else "i(vb)"
    smaller = "i(vb)" if larger == "i(va)" else "i(va)"
    assert currents[larger] > currents[smaller] * 1.02


def printed_currents(deck, folder, models):
    """Run an op deck in ngspice and return {name: current into the source} of its printed currents."""
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {models / 'osdi/bsimcmg.osdi'}\n")
    (folder / "check.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-500:] + done.stderr[-500:]
    currents = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith("i("):
            currents[words[0]] = -float(words[2])
    return currents


def unit_array_currents(cell, seeds, folder):
    """Drain current of one unit_array cell per seed (seed 0: no draw) at VGS 0.32 V, VDS 0.35 V, tt."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models"
    cells = (Path(__file__).parent / "cases/unit_array.spice").read_text()
    lines = [cells]
    for seed in seeds:
        top = [f"XS{seed} D{seed} G 0 {cell}"]
        if seed:
            definitions, top = mismatch.uniquify(top, mismatch.library(cells), seed)
            lines += [block.replace("__", f"__s{seed}_") for block in definitions]
            top = [line.replace("__", f"__s{seed}_") for line in top]
        lines += top + [f"VD{seed} D{seed} 0 0.35"]
    deck = "\n".join(["* unit array check", f".include {models / 'ngspice/7nm_TT.pm'}", *lines, "VG G 0 0.32",
                      ".control", "set numdgt=12", "op", *[f"print i(VD{seed})" for seed in seeds], ".endc", ".end"])
    folder.mkdir()
    currents = {int(name[4:-1]): value for name, value in printed_currents(deck, folder, models).items()}
    assert sorted(currents) == sorted(seeds)
    return np.array([currents[seed] for seed in seeds])


def test_an_m_line_carries_the_current_and_spread_of_its_units(tmp_path):
    assert unit_array_currents("one", [0], tmp_path / "a")[0] == unit_array_currents("sixteen", [0], tmp_path / "b")[0]
    one = unit_array_currents("one", list(range(1, 41)), tmp_path / "c")
    sixteen = unit_array_currents("sixteen", list(range(1, 41)), tmp_path / "d")
    # each seed draws one mean for the m line, so it follows the sixteen lines closely
    assert np.max(np.abs(one / sixteen - 1)) < 0.08
    # the spreads of two sets of 40 agree within 0.73 to 1.37 at 95 %
    assert 0.73 < np.std(one) / np.std(sixteen) < 1.37
    assert 0.03 < np.std(one) / np.mean(one) < 0.15
