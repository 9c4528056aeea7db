# -----------------------------------------------------------------------------
# simulated.py
# Extracted netlist less its shorted dummies
# -----------------------------------------------------------------------------
"""Run as `python3 layout/simulated.py EXTRACTED OUT` from the project root.

The filter's benches simulate this copy of Magic's extraction. A dummy with
every terminal on one net carries no current and holds no charge, so leaving
it out changes no node of the circuit, as LVS also drops it. It still costs
its subcircuit's expansion and a model evaluation at every Newton iteration."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gm_cell import KIT, joined


def shorted(line):
    """True for a kit device whose terminals are all one net."""
    words = line.split()
    if not words or not words[0].upper().startswith("X"):
        return False
    at = next((k for k, word in enumerate(words) if word.lower().startswith(KIT)), None)
    if at is None or at < 3:
        return False
    return len(set(words[1:at])) == 1


def strip(text):
    """The netlist without its comments and shorted devices, and how many
    devices were left out."""
    kept, dropped = [], 0
    for line in joined(text):
        if shorted(line):
            dropped += 1
        else:
            kept.append(line)
    if not any(line.lower().startswith(".subckt") for line in kept):
        raise ValueError("no .subckt in the extracted netlist")
    return "\n".join(kept) + "\n", dropped


def main(source, target):
    try:
        text, dropped = strip(source.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"{source}: {error}") from None
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {target.name}: written by layout/simulated.py from {source}\n" + text)
    print(f"{target}: {dropped} shorted dummies left out")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/simulated.py EXTRACTED OUT")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
