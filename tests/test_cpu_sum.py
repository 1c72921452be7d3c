import pytest

from scripts import cpu_sum


def write(folder, bench, corner, text):
    log = folder / bench / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_sum_takes_last_line_of_each_run(tmp_path):
    write(tmp_path, "loop", "tt", "loop: start\nbench CPU 12 s (early)\nbench CPU 900 s (the bench and its simulator runs)\n")
    write(tmp_path, "vco", "ss", "vco ss\nbench CPU 120 s (the bench and its simulator runs)\n")
    assert cpu_sum.bench_seconds(tmp_path) == {("loop", "tt"): 900, ("vco", "ss"): 120}


def test_missing_line_fails(tmp_path):
    write(tmp_path, "vco", "tt", "bench CPU 120 s\n")
    write(tmp_path, "loop", "tt", "loop: crashed\n")
    with pytest.raises(cpu_sum.CpuError, match="loop/tt"):
        cpu_sum.bench_seconds(tmp_path)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, "vco", "tt", "bench CPU many s\n")
    with pytest.raises(cpu_sum.CpuError):
        cpu_sum.bench_seconds(tmp_path)


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cpu_sum.CpuError, match="no bench logs"):
        cpu_sum.bench_seconds(tmp_path)


def test_printed_sum(tmp_path, monkeypatch, capsys):
    write(tmp_path, "loop", "tt", "bench CPU 900 s\n")
    write(tmp_path, "vco", "ss", "bench CPU 300 s\n")
    monkeypatch.setattr("sys.argv", ["cpu_sum", str(tmp_path)])
    cpu_sum.main()
    assert capsys.readouterr().out.splitlines()[-1] == "bench CPU sum 20.0 core-minutes over 2 runs"


def test_reads_the_line_that_benches_print(tmp_path, monkeypatch, capsys):
    import benches
    monkeypatch.setattr(benches, "cpu_seconds", lambda: 321.4)
    benches.report_cpu()
    write(tmp_path, "vco", "tt", capsys.readouterr().err)
    assert cpu_sum.bench_seconds(tmp_path) == {("vco", "tt"): 321}
