# -----------------------------------------------------------------------------
# bench_times.py
# Runs and core-seconds of each bench from a sign-off folder
# -----------------------------------------------------------------------------
"""python3 doc/bench_times.py build/signoff/mellowpass

Every run folder of a sign-off run (its spec runs and its fault runs) holds the
deck or the command line that started it and the logs it left. A run's time is
the span from its first file to its last, and because each run is one
single-threaded ngspice or one command that runs its decks one at a time, that
span is its core time. The doc/ci.rst table is printed from it."""

import sys
from collections import defaultdict
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


def runs(root):
    """(bench, seconds) of every run folder below root."""
    for start in STARTS:
        for marker in Path(root).rglob(start):
            folder = marker.parent
            times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
            yield folder.parent.name, max(times) - min(times)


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
