"""Simulation CPU minutes per bench, from the run folders that signoff leaves"""

import re
import sys
from collections import defaultdict
from pathlib import Path

# ngspice prints this line for "rusage time", once for each transient, and the logic bench the
# second one for its Icarus runs
CPU_LINE = re.compile(r"^(?:Total analysis time \(seconds\) = (\S+)|logic_bench: simulation CPU time = (\S+) s)\s*$",
                      re.M)


def run_seconds(folder):
    """CPU seconds of every transient in one run, from a deck's log or a command's."""
    log = folder / "run.log" if (folder / "run.sp").is_file() else folder / "command.log"
    if not log.is_file():
        raise SystemExit(f"sim_minutes: {folder} has no {log.name}")
    found = [spice or logic for spice, logic in CPU_LINE.findall(log.read_text(errors="replace"))]
    if not found:
        raise SystemExit(f"sim_minutes: {log} holds no 'Total analysis time' line")
    try:
        return sum(float(value) for value in found)
    except ValueError:
        raise SystemExit(f"sim_minutes: {log} has an unreadable 'Total analysis time' line") from None


def label_of(spec):
    """Configuration, and fault where there is one, from build/signoff/NAME/spec or .../NAME/faults/FAULT/run/spec."""
    parts = list(spec.parts)
    if "signoff" in parts:
        parts = parts[len(parts) - parts[::-1].index("signoff"):]
    else:
        parts = parts[-2:]
    return "/".join(part for part in parts if part not in ("spec", "run"))


def main(argv):
    if not argv:
        print("usage: python3 scripts/sim_minutes.py SPEC_FOLDER [SPEC_FOLDER ...]", file=sys.stderr)
        return 2

    # Add up every run of every bench
    totals = defaultdict(lambda: [0, 0.0])
    for spec in map(Path, argv):
        runs = sorted({*spec.glob("*/*/run.sp"), *spec.glob("*/*/command.log")})
        if not runs:
            print(f"sim_minutes: no runs under {spec}", file=sys.stderr)
            return 1
        for deck in runs:
            bench = f"{label_of(spec)}/{deck.parent.parent.name}"
            totals[bench][0] += 1
            totals[bench][1] += run_seconds(deck.parent)

    # Print the table
    print("| Configuration and bench | Runs | Simulation CPU minutes |")
    print("|---|---|---|")
    for bench, (runs, seconds) in sorted(totals.items()):
        print(f"| {bench} | {runs} | {seconds / 60:.1f} |")
    total = sum(seconds for _, seconds in totals.values())
    print(f"| all | {sum(runs for runs, _ in totals.values())} | {total / 60:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
