#!/usr/bin/env python3
"""Each bench's CPU at each corner, and their sum, from one signoff run's spec folder."""

import argparse
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^bench CPU (\d+) s\b", re.M)


class CpuError(RuntimeError):
    pass


def bench_seconds(spec):
    """{(bench, corner): CPU seconds} from spec/BENCH/CORNER/command.log, the last CPU line of each."""
    logs = sorted(Path(spec).glob("*/*/command.log"))
    if not logs:
        raise CpuError(f"{spec} holds no bench logs")
    seconds = {}
    for log in logs:
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if not found:
            raise CpuError(f"{log} has no bench CPU line")
        seconds[(log.parent.parent.name, log.parent.name)] = int(found[-1])
    return seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a signoff run's spec folder (build/signoff/vesra/spec)")
    args = parser.parse_args()
    try:
        seconds = bench_seconds(args.spec)
    except CpuError as error:
        sys.exit(f"cpu_sum: {error}")
    for (bench, corner), value in seconds.items():
        print(f"{bench:14s} {corner:10s} {value:6d} s")
    print(f"bench CPU sum {sum(seconds.values()) / 60:.1f} core-minutes over {len(seconds)} runs")


if __name__ == "__main__":
    main()
