import pytest

from vesra import cosim

CODES = [chr(33 + i) for i in range(cosim.OUT_WIDTH)]


def write_vcd(path, changes, reverse=False, scale="1 fs", unit=1e-15):
    """A VCD of out_bits like ngspice's eprvcd: every bit 0 at the start, then (time, bit, value) changes."""
    bits = list(range(cosim.OUT_WIDTH))
    if reverse:
        bits.reverse()
    lines = ["$date today $end", "$version ngspice 45 $end", f"$timescale {scale} $end"]
    lines += [f"$var wire 1 {CODES[bit]} {cosim.out_node(bit)} $end" for bit in bits]
    lines += ["$enddefinitions $end", "$dumpvars", *[f"0{CODES[bit]}" for bit in bits], "$end"]
    for when in sorted({when for when, _, _ in changes}):
        lines.append(f"#{round(when / unit)}")
        lines += [f"{value}{CODES[bit]}" for t, bit, value in changes if t == when]
    path.write_text("\n".join(lines) + "\n")
    return path


def field_changes(when, name, value):
    low, width = cosim.FIELDS[name]
    return [(when, low + i, (value >> i) & 1) for i in range(width)]


def startup(band=7, lock_at=300e-9):
    """The controller's outputs in a short run: reset values, band at 15 ns, release at 28 ns, locked later."""
    changes = field_changes(20e-12, "PRESET", 1) + field_changes(20e-12, "CP_CODE", 16)
    changes += field_changes(20e-12, "DIV_N", 16)
    changes += field_changes(15e-9, "BAND_T", cosim.band_code(band))
    changes += field_changes(24e-9, "BIAS_EN", 1)
    changes += field_changes(28e-9, "PRESET", 0) + field_changes(28e-9, "CP_EN", 1) + field_changes(28e-9, "RSTB", 1)
    if lock_at is not None:
        changes += field_changes(lock_at, "reg_rdata", 1)
    return changes


def outputs(tmp_path, changes, stop=528e-9, **options):
    return cosim.Outputs(cosim.read_vcd(write_vcd(tmp_path / "run.vcd", changes, **options)), stop)


@pytest.mark.parametrize("reverse", [False, True])
def test_fields_known_answer(tmp_path, reverse):
    found = outputs(tmp_path, startup(), reverse=reverse)
    assert found.at("CP_CODE", 100e-9) == 16
    assert found.at("BAND_T", 100e-9) == 0b1111111
    assert found.at("PRESET", 27e-9) == 1 and found.at("PRESET", 29e-9) == 0
    assert found.at("CP_EN", 27e-9) == 0 and found.at("CP_EN", 29e-9) == 1
    assert found.unknown_bits() == []
    assert cosim.band_changes(found, 28e-9, 7) == 0
    assert cosim.set_time(found, "reg_rdata", bit=0) == (1, pytest.approx(300e-9))


def test_timescale_is_read(tmp_path):
    found = outputs(tmp_path, startup(), scale="1 ps", unit=1e-12)
    assert cosim.set_time(found, "reg_rdata")[1] == pytest.approx(300e-9)
    found = outputs(tmp_path, startup(), scale="10 ps", unit=1e-11)
    assert cosim.set_time(found, "reg_rdata")[1] == pytest.approx(300e-9)


def test_band_changes_counted(tmp_path):
    changes = startup() + field_changes(200e-9, "BAND_T", cosim.band_code(8))
    changes += field_changes(400e-9, "BAND_T", cosim.band_code(7))
    assert cosim.band_changes(outputs(tmp_path, changes), 28e-9, 7) == 2
    # the wrong band at the release counts once even if it never moves after
    assert cosim.band_changes(outputs(tmp_path, startup(band=6)), 28e-9, 7) == 1
    # the move from reset to the preset band comes before the release and is not a change
    assert cosim.band_changes(outputs(tmp_path, startup(band=9)), 28e-9, 9) == 0


def test_unknown_bits_found(tmp_path):
    changes = startup() + [(50e-9, 20, "x"), (51e-9, 20, 1), (60e-9, 33, "z"), (61e-9, 33, 0)]
    found = outputs(tmp_path, changes)
    assert found.unknown_bits() == [20, 33]
    assert found.at("BAND_T", 50.5e-9) is None and found.at("BAND_T", 52e-9) == cosim.band_code(7)
    # an unknown band reads as a change away and a change back
    assert cosim.band_changes(found, 28e-9, 7) == 2


def test_locked_time_is_the_last_rise(tmp_path):
    changes = startup(lock_at=200e-9) + field_changes(250e-9, "reg_rdata", 0) + field_changes(320e-9, "reg_rdata", 1)
    assert cosim.set_time(outputs(tmp_path, changes), "reg_rdata") == (1, pytest.approx(320e-9))
    changes = startup(lock_at=200e-9) + field_changes(250e-9, "reg_rdata", 0)
    assert cosim.set_time(outputs(tmp_path, changes), "reg_rdata") == (0, None)
    assert cosim.set_time(outputs(tmp_path, startup(lock_at=None)), "reg_rdata") == (0, None)
    # STATUS bit 1 (lol) high does not read as locked
    changes = startup(lock_at=None) + field_changes(200e-9, "reg_rdata", 2)
    assert cosim.set_time(outputs(tmp_path, changes), "reg_rdata") == (0, None)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(cosim.CosimError, match="not written"):
        cosim.read_vcd(tmp_path / "none.vcd")
    path = write_vcd(tmp_path / "run.vcd", startup())
    text = path.read_text()
    (tmp_path / "cut.vcd").write_text(text[:text.index("$enddefinitions")])
    with pytest.raises(cosim.CosimError, match="enddefinitions"):
        cosim.read_vcd(tmp_path / "cut.vcd")
    (tmp_path / "bad.vcd").write_text(text.replace("#300000000", "#3e2"))
    with pytest.raises(cosim.CosimError, match="not a time"):
        cosim.read_vcd(tmp_path / "bad.vcd")
    (tmp_path / "odd.vcd").write_text(text + "1~~\n")
    with pytest.raises(cosim.CosimError, match="declared signal"):
        cosim.read_vcd(tmp_path / "odd.vcd")
    (tmp_path / "scale.vcd").write_text(text.replace("1 fs", "3 fs"))
    with pytest.raises(cosim.CosimError, match="timescale"):
        cosim.read_vcd(tmp_path / "scale.vcd")


def test_missing_bit_or_short_run_fails(tmp_path):
    signals = cosim.read_vcd(write_vcd(tmp_path / "run.vcd", startup()))
    del signals[cosim.out_node(30)]
    with pytest.raises(cosim.CosimError, match="lacks out_bits"):
        cosim.Outputs(signals, 528e-9)
    with pytest.raises(cosim.CosimError, match="past the stop"):
        outputs(tmp_path, startup(), stop=200e-9)


def test_locked_from_the_start_is_not_a_setting(tmp_path):
    changes = [change for change in startup() if change[0] != 300e-9] + [(0.0, 30, 1)]
    with pytest.raises(cosim.CosimError, match="from the start"):
        cosim.set_time(outputs(tmp_path, changes), "reg_rdata")
