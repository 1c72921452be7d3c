import subprocess
import sys
from types import SimpleNamespace

import benches


def usage(user, system):
    return SimpleNamespace(ru_utime=user, ru_stime=system)


def test_cpu_adds_own_and_children(monkeypatch):
    table = {benches.resource.RUSAGE_SELF: usage(1.5, 0.5), benches.resource.RUSAGE_CHILDREN: usage(40.0, 8.0)}
    monkeypatch.setattr(benches.resource, "getrusage", lambda who: table[who])
    assert benches.cpu_seconds() == 50.0


def test_cpu_line_printed(monkeypatch, capsys):
    monkeypatch.setattr(benches, "cpu_seconds", lambda: 123.4)
    benches.report_cpu()
    assert capsys.readouterr().err.strip() == "bench CPU 123 s (the bench and its simulator runs)"


def test_bench_process_ends_with_cpu_line():
    done = subprocess.run([sys.executable, "-m", "benches.common"], capture_output=True, text=True, check=True)
    assert done.stderr.strip().splitlines()[-1].startswith("bench CPU ")


def test_import_elsewhere_prints_nothing():
    done = subprocess.run([sys.executable, "-c", "import benches"], capture_output=True, text=True, check=True)
    assert "bench CPU" not in done.stderr
