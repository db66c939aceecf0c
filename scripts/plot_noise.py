#!/usr/bin/env python3
"""Draws the model's phase noise by source from the CSV that 'amphora_model figures --csv' writes."""

import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "doc" / "plots" / "phase_noise_tt.png"
LABELS = {
    "ring": "ring devices",
    "mirror": "header and bias mirror",
    "tdc": "TDC floor",
    "quantization": "fine-code quantization",
    "refrx": "reference receiver",
    "total": "total",
}


def read_table(path):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run 'amphora_model figures PARAMS --csv {path}' first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or not rows[0] or rows[0][0] != "offset_hz":
        raise SystemExit(f"{path}: no 'offset_hz' header and data rows")
    names = [name.removesuffix("_dbc_hz") for name in rows[0][1:]]
    if "total" not in names:
        raise SystemExit(f"{path}: no total column")
    columns = {name: [] for name in ["offset_hz", *names]}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names) + 1:
            raise SystemExit(f"{path}:{number}: {len(row)} fields, expected {len(names) + 1}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise SystemExit(f"{path}:{number}: a field is not a number") from None
        if values[0] <= 0 or not all(math.isfinite(value) for value in values):
            raise SystemExit(f"{path}:{number}: offsets must be positive and values finite")
        for name, value in zip(columns, values):
            columns[name].append(value)
    return columns


def draw(columns, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    offsets = columns.pop("offset_hz")
    for name, values in columns.items():
        style = {"color": "black", "linewidth": 1.5, "linestyle": "--"} if name == "total" else {"linewidth": 1.2}
        axes.semilogx(offsets, values, label=LABELS.get(name, name), **style)
    axes.set_xlabel("offset from 1.0 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title("closed loop at 1.0 GHz, model estimate by source", fontsize=10)
    axes.grid(True, which="both", color="0.88")
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"wrote {out}")


def main(arguments):
    if len(arguments) not in (1, 2):
        raise SystemExit("usage: plot_noise.py CSV [PNG]")
    out = Path(arguments[1]) if len(arguments) == 2 else DEFAULT_OUT
    draw(read_table(Path(arguments[0])), out)


if __name__ == "__main__":
    main(sys.argv[1:])
