#!/usr/bin/env python3
"""Each block's shortest bench at the four crossings, outside CI; the table goes into doc/datasheet.md."""

import argparse
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from vesra import sections  # noqa: E402
DATASHEET = ROOT / "doc/datasheet.md"
# every result so far, so that one bench can be run again alone
RECORD = ROOT / "build/crossings.json"
BEGIN = "<!-- crossings: written by scripts/crossings.py (make crossings), do not edit -->"
END = "<!-- end of crossings -->"

# key, words for the table, corner, --at settings
CROSSINGS = [
    ("ss-cold", "ss, -40 °C, 0.665 V", "ss", ["temp=-40"]),
    ("ff-hot-low", "ff, 125 °C, 0.665 V", "ff", ["temp=125", "vdd=0.665"]),
    ("ss-passives-low", "ss, passives -20 %", "ss", ["rfac=0.8", "cfac=0.8"]),
    ("ff-passives-high", "ff, passives +20 %", "ff", ["rfac=1.2", "cfac=1.2"]),
]

# Each block's shortest bench among those that judge its own rows
BLOCKS = {
    "ref_buffer": "pfd_flow",
    "pfd_kikkert": "pfd_flow",
    "cp_steer": "pump_dc",
    "cp_buffer": "pump_dc",
    "bias_cgm": "pump_dc",
    "loop_filter": "model",
    "v2i": "vco",
    "ring": "vco",
    "band_slice": "vco",
    "ring_receiver": "vco",
    "out_buffer": "vco",
    "div23": "divider",
    "div_out": "divider",
    "vmon": "noise",
    "lock_window": "lock_window",
}

# signoff sim's row line: "row NAME, STATUS[ on the schematic]: VALUE UNIT (LIMITS) at WHERE"
ROW = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")


class CrossingError(RuntimeError):
    pass


def parse(bench, text):
    """(figures, rows) from what signoff sim printed for one bench: {name: value}, [(row, verdict, words)]."""
    figures, rows = {}, []
    for line in text.split("\n"):
        if line.startswith(f"{bench} ") and ": " in line and "=" in line.split(": ", 1)[1]:
            for pair in line.split(": ", 1)[1].split(", "):
                name, _, value = pair.partition("=")
                try:
                    # a name printed more than once is shown as its least..greatest value
                    figures[name.strip()] = tuple(float(number) for number in value.split("..")) if ".." in value else float(value)
                except ValueError:
                    raise CrossingError(f"{bench}: figure {pair!r} is not a number") from None
        elif line.startswith("row "):
            match = ROW.match(line.strip())
            if not match:
                raise CrossingError(f"{bench}: unread row line {line.strip()!r}")
            name, status, words = match.groups()
            value = words.split(" (")[0] if status != "not measured" else "not measured"
            rows.append((name, "met" if status in ("met", "measured") else "missed", value))
    if not figures:
        raise CrossingError(f"{bench}: no figures in the output")
    return figures, rows


def run(bench, crossing, commit):
    """One signoff sim of a bench at a crossing, in a run folder of its own."""
    key, _, corner, settings = crossing
    command = ["signoff", "sim", "signoff/vesra.toml", bench, "--corner", corner, "-D", f"variant=-x-{key}"]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / f"build/crossing-{bench}-{key}.log").write_text(output)
    return outcome(bench, output, done.returncode, commit)


def outcome(bench, output, code, commit):
    """What one run gave; signoff sim exits 1 when a row is missed, which is a figure, not a failed run."""
    try:
        figures, rows = parse(bench, output)
    except CrossingError as error:
        last = [line for line in output.strip().split("\n") if line.strip()][-1:] or ["no output"]
        return {"commit": commit, "error": f"{error} ({last[0][:160]})"}
    if code != 0 and not any(verdict == "missed" for _, verdict, _ in rows):
        return {"commit": commit, "figures": figures, "rows": rows, "error": f"exit code {code}"}
    return {"commit": commit, "figures": figures, "rows": rows}


def table(results):
    """Markdown: one line for each row a bench judged, its figure at each crossing, and any failed run."""
    commits = sorted({result.get("commit", "unknown") for result in results.values()})
    lines = [BEGIN, "",
             "Each block's shortest bench at the four crossings, one `signoff sim` run each "
             f"(commit {', '.join(commits)}; the runs of each bench are listed below), on the schematic netlists "
             "with the 0.15 fF wire loads. A figure marked (missed) fails its row there.",
             "",
             "| Bench | Row | " + " | ".join(words for _, words, _, _ in CROSSINGS) + " |",
             "|---|---|" + "---|" * len(CROSSINGS)]
    failures = []
    for bench in sorted(set(BLOCKS.values())):
        names = []
        for crossing in CROSSINGS:
            result = results[(bench, crossing[0])]
            names += [row for row, _, _ in result.get("rows", []) if row not in names]
            if "error" in result:
                failures.append(f"- {bench} at {crossing[1]}: {result['error']}")
        for name in names:
            cells = []
            for crossing in CROSSINGS:
                found = [r for r in results[(bench, crossing[0])].get("rows", []) if r[0] == name]
                cells.append("no figure" if not found else
                             found[0][2] + ("" if found[0][1] == "met" else " (missed)"))
            lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    blocks = {}
    for block, bench in BLOCKS.items():
        blocks.setdefault(bench, []).append(block)
    lines += ["", "Benches by block and the commit of their runs: " + "; ".join(
        f"{bench} for {', '.join(names)} ({', '.join(sorted({results[(bench, c[0])].get('commit', 'unknown') for c in CROSSINGS}))})"
        for bench, names in sorted(blocks.items())) + "."]
    if failures:
        lines += ["", "Runs that failed:", "", *failures]
    lines += ["", END]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--benches", nargs="+", help="run only these; the others come from the last record")
    parser.add_argument("--reread", action="store_true", help="read the last runs' logs again, and run nothing")
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    commit = (commit or "unknown") + (" with uncommitted changes" if dirty else "")
    benches = sorted(set(BLOCKS.values()))
    unknown = set(args.benches or []) - set(benches)
    if unknown:
        raise CrossingError(f"no block's shortest bench is {', '.join(sorted(unknown))}")
    results = {}
    if args.benches:
        if not RECORD.exists():
            raise CrossingError(f"{RECORD} holds no earlier runs; run every bench first")
        results = {tuple(key.split("@")): value for key, value in json.loads(RECORD.read_text()).items()}
    if args.reread:
        if not RECORD.exists():
            raise CrossingError(f"{RECORD} holds no earlier runs")
        record = json.loads(RECORD.read_text())
        for bench in benches:
            for key, *_ in CROSSINGS:
                log = ROOT / f"build/crossing-{bench}-{key}.log"
                if not log.exists():
                    raise CrossingError(f"{log} does not exist")
                # the exit code is not in the log, so a run that printed no missed row reads as passed
                results[(bench, key)] = outcome(bench, log.read_text(), 0, record.get(f"{bench}@{key}", {}).get("commit", "unknown"))
    else:
        jobs = [(bench, crossing) for bench in (args.benches or benches) for crossing in CROSSINGS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            found = list(pool.map(lambda job: run(*job, commit), jobs))
        results.update({(bench, crossing[0]): result for (bench, crossing), result in zip(jobs, found)})
    missing = [f"{bench} at {c[0]}" for bench in benches for c in CROSSINGS if (bench, c[0]) not in results]
    if missing:
        raise CrossingError(f"no result for {', '.join(missing)}")
    RECORD.parent.mkdir(exist_ok=True)
    RECORD.write_text(json.dumps({"@".join(key): value for key, value in results.items()}, indent=1))
    for (bench, key), result in sorted(results.items()):
        print(f"{bench} {key}: " + ("; ".join(f"{r} {v} {w}" for r, v, w in result.get("rows", [])) or "no rows")
              + (f"; error: {result['error']}" if "error" in result else ""))
    DATASHEET.write_text(sections.replaced(DATASHEET.read_text(), BEGIN, END, table(results)))
    return 1 if any("error" in result for result in results.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CrossingError, sections.SectionError) as error:
        sys.exit(f"crossings: {error}")
