# -----------------------------------------------------------------------------
# bench_times.py
# Runs and core-seconds of each bench from a sign-off folder
# -----------------------------------------------------------------------------
"""python3 doc/bench_times.py build/signoff/mellowpass

Every process that the sign-off command starts (an ngspice deck, a post step,
a command bench, an extraction) leaves its command line in NAME.log.cmd and
writes NAME.log from its start to its end, in the folder of its run. A log's
span from its birth to its last change is that process's time, and each
process is one thread, so the spans add up to core time. The command may queue
a run or its post step, and the queue time is left out this way. Runs are
counted by folder and grouped by the folder above (the bench, or the cell of
an extraction). Birth times come from GNU stat, on a file system that keeps
them. The CI note's table is printed from it."""

import subprocess
import sys
from collections import defaultdict
from pathlib import Path


def spans(paths):
    """Seconds from birth to last change of each file."""
    done = subprocess.run(["stat", "-c", "%.9W %.9Y", *map(str, paths)],
                          capture_output=True, text=True, check=True)
    result = []
    for path, line in zip(paths, done.stdout.splitlines()):
        born, changed = (float(field) for field in line.split())
        if born == 0:
            raise SystemExit(f"{path}: the file system keeps no birth time")
        result.append(changed - born)
    return result


def runs(root):
    """(group, seconds) of every run folder below root."""
    logs = defaultdict(list)
    for command in Path(root).rglob("*.log.cmd"):
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"{log}: missing, so its process never ran or never ended")
        logs[command.parent].append(log)
    for folder in sorted(logs):
        yield folder.parent.name, sum(spans(logs[folder]))


def main(arguments):
    if len(arguments) != 1 or not Path(arguments[0]).is_dir():
        raise SystemExit("usage: python3 doc/bench_times.py SIGNOFF_FOLDER")
    count, seconds = defaultdict(int), defaultdict(float)
    for bench, span in runs(arguments[0]):
        count[bench] += 1
        seconds[bench] += span
    if not count:
        raise SystemExit(f"{arguments[0]}: no run folders")
    print(f"{'bench':<16}{'runs':>6}{'core-s':>10}{'each':>8}")
    for bench in sorted(seconds, key=seconds.get, reverse=True):
        print(f"{bench:<16}{count[bench]:>6}{seconds[bench]:>10.0f}{seconds[bench] / count[bench]:>8.1f}")
    print(f"{'total':<16}{sum(count.values()):>6}{sum(seconds.values()):>10.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
