#!/usr/bin/env python3
"""Sums the ngspice time of every ngspice run under the given folders (default build/signoff)."""
import math
import re
import sys
from pathlib import Path

# printed by rusage in a .control block, or at the end of a plain deck with .option acct
TIME_LINE = re.compile(r"^Total elapsed time \(seconds\) = *(\S+)", re.M)


def seconds(text):
    """The last elapsed time that a log states. Raises ValueError when it states none."""
    found = TIME_LINE.findall(text)
    if not found:
        raise ValueError("no elapsed time line")
    value = float(found[-1])
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"elapsed time {found[-1]}")
    return value


def logs(folders):
    """ngspice's logs: a NAME.log beside the deck NAME.sp that it ran (run.log of a deck bench, one log
    for each deck of a command bench). signoff's own logs, such as that of a planted fault's run or a
    command's command.log, have no deck beside them."""
    return sorted(path for folder in folders for path in Path(folder).rglob("*.log")
                  if path.with_suffix(".sp").exists())


def bench_of(log):
    # runs are laid out as .../spec/BENCH/POINT/run.log
    return log.parent.parent.name


def main(arguments):
    folders = arguments or ["build/signoff"]
    found = logs(folders)
    if not found:
        print(f"ngspice time: no run.log under {' '.join(folders)}")
        return 1

    per_bench = {}
    unreadable = []
    for log in found:
        try:
            time = seconds(log.read_text(errors="replace"))
        except ValueError as error:
            unreadable.append(f"{log}: {error}")
            continue
        runs, total = per_bench.get(bench_of(log), (0, 0.0))
        per_bench[bench_of(log)] = (runs + 1, total + time)

    for bench, (runs, total) in sorted(per_bench.items(), key=lambda item: -item[1][1]):
        print(f"  {bench:16s} {runs:4d} runs {total:9.1f} s")
    if unreadable:
        print(f"ngspice time: {len(unreadable)} of {len(found)} logs state no time")
        for line in unreadable:
            print(f"  {line}")
        return 1
    total = sum(time for _, time in per_bench.values())
    print(f"ngspice time: {total:.0f} s in {len(found)} runs (budget 12000 s)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
