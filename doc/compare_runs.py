# -----------------------------------------------------------------------------
# compare_runs.py
# Chosen codes and row figures of two sign-off runs
# -----------------------------------------------------------------------------
"""python3 doc/compare_runs.py OLD NEW [--top N]

OLD and NEW are the output folders of two runs of one configuration (for
example build/signoff/mellowpass of two clean clones). The codes that each run
chose are read from the logs of its runs (code in the decks that search one,
code_200k and code_50k in the mode bench, code in the trim bench's command
log) and compared run by run. The figures of spec/values.csv are compared row
by row, each value of a row that prints several in its order. The CI note's
comparison is printed from it."""

import argparse
import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

CODE = re.compile(r"(?m)^(code|code_200k|code_50k)\s*=\s*(\S+)")


def codes(root):
    """{(bench/run, name): code} from every run log below root/spec."""
    found = {}
    for log in sorted(Path(root, "spec").glob("*/*/*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        run = f"{log.parent.parent.name}/{log.parent.name}"
        for name, value in CODE.findall(log.read_text()):
            found[(run, name)] = int(float(value))
    return found


def values(root):
    """{(row, where, index): value} from root/spec/values.csv."""
    path = Path(root, "spec", "values.csv")
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    seen, found = defaultdict(int), {}
    with path.open() as table:
        for line in csv.DictReader(table):
            key = (line["row"], line["where"])
            found[key + (seen[key],)] = float(line["value"])
            seen[key] += 1
    return found


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("old")
    parser.add_argument("new")
    parser.add_argument("--top", type=int, default=20, help="largest moves to list")
    options = parser.parse_args(arguments)

    old_codes, new_codes = codes(options.old), codes(options.new)
    if not old_codes or not new_codes:
        raise SystemExit("no chosen code found in one of the runs")
    missing = sorted(set(old_codes) ^ set(new_codes))
    changed = sorted(key for key in set(old_codes) & set(new_codes) if old_codes[key] != new_codes[key])
    print(f"codes: {len(set(old_codes) & set(new_codes))} in both runs, {len(changed)} changed, "
          f"{len(missing)} in one run only")
    for key in changed:
        print(f"  changed {key[0]} {key[1]}: {old_codes[key]} -> {new_codes[key]}")
    for key in missing:
        print(f"  only in {'old' if key in old_codes else 'new'}: {key[0]} {key[1]}")

    old_values, new_values = values(options.old), values(options.new)
    common = set(old_values) & set(new_values)
    alone = sorted(set(old_values) ^ set(new_values))
    identical = sum(old_values[key] == new_values[key] for key in common)
    print(f"values: {len(common)} in both runs, {identical} identical, {len(alone)} in one run only")
    for key in alone:
        print(f"  only in {'old' if key in old_values else 'new'}: {key[0]} at {key[1]} [{key[2]}]")

    def move(key):
        old, new = old_values[key], new_values[key]
        return abs(new - old) / max(abs(old), 1e-12)

    print(f"largest relative moves:")
    for key in sorted(common, key=move, reverse=True)[:options.top]:
        old, new = old_values[key], new_values[key]
        print(f"  {key[0]:<24} {key[1]:<40} [{key[2]:>2}] {old:>12.6g} -> {new:<12.6g} ({100 * move(key):.3g} %)")
    return 1 if changed or missing or alone else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
