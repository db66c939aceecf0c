#!/usr/bin/env python3
"""Draws the committed plots in doc/plots from the run folders of a whole sign-off run (make signoff, then make plots)."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "amphora_tick" / "spec"
OUT = ROOT / "doc" / "plots"
CORNERS = ("tt", "ss_hot", "ff_cold")
BAND_LINE = re.compile(r"^band\s+(\d+)\s+([0-9.]+)\s+([0-9.]+)\s+GHz$")


def band_table(runs, corner):
    log = runs / "dco" / corner / "command.log"
    if not log.exists():
        raise SystemExit(f"{log} is missing: run 'make signoff' first")
    rows = [BAND_LINE.match(line.strip()) for line in log.read_text().splitlines()]
    table = {int(row[1]): (float(row[2]), float(row[3])) for row in rows if row}
    if len(table) != 32:
        raise SystemExit(f"{log}: {len(table)} band lines, expected 32")
    return table


def tuning_curves(runs):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for offset, (corner, colour) in enumerate(zip(CORNERS, ("tab:blue", "tab:red", "tab:green"))):
        table = band_table(runs, corner)
        for band, (low, high) in table.items():
            axes.plot([band + 0.25 * (offset - 1)] * 2, [low, high], color=colour, linewidth=2,
                      label=corner if band == 0 else None)
    axes.axhspan(0.7, 1.1, color="0.9", zorder=0, label="0.7 to 1.1 GHz")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz), fine code 0 to 255")
    axes.set_title("DCO bands, schematic, dco bench")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "dco_bands.png")


def trace(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run 'make signoff' first")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return [(float(row[0]), float(row[1]), int(row[2])) for row in rows]


def lock_transient(runs):
    folder = runs / "lock" / "tt"
    figure, (phase, code) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=False)
    # the transistor cycles run in a folder of their own, beside the settling run
    for path, label in ((folder / "lock_settle_trace.txt", "settling run (behavioural DCO and counter)"),
                        (folder / "cycles" / "lock_cycles_trace.txt",
                         "transistor cycles (0.2 UI step before the third aligned sample)")):
        rows = trace(path)
        cycles = range(len(rows))
        phase.plot(cycles, [row[1] for row in rows], marker=".", label=label)
        code.plot(cycles, [row[2] for row in rows], marker=".", label=label)
    phase.set_ylabel("PHE (UI)")
    phase.set_title("lock bench at tt, schematic")
    phase.legend(fontsize=8)
    code.set_ylabel("fine code")
    code.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(OUT / "lock_tt.png")


def main():
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else RUNS
    OUT.mkdir(parents=True, exist_ok=True)
    tuning_curves(runs)
    lock_transient(runs)


if __name__ == "__main__":
    sys.exit(main())
