#!/usr/bin/env python3
"""Whole-transistor lock at one corner: every block on transistors for 50 reference cycles from a 0.3 UI phase error."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import BenchError, figure, note
import loop_deck
import lock

FULL_CYCLES = 50


def body(corner):
    start = common.cpu_seconds()
    fit = lock.characterise(corner, corner.folder)
    note(f"block benches at {corner.name}: band {fit.band}, preset fine {fit.preset}, "
         f"K_DCO {fit.kdco / 1e6:.4f} MHz a code, TDC step {fit.step_ps:.2f} ps")

    start_state = lock.Start(corner, fit)
    delay, integral, _, _ = lock.in_lock_start(corner, fit, start_state, lock.START_ERROR_UI)
    note(f"preparation: {(common.cpu_seconds() - start) / 60:.2f} CPU minutes")

    stop = lock.stop_after(delay + start_state.receiver[0], lock.ALIGN_EDGE + FULL_CYCLES)
    deck = lock.transistor_deck(corner, fit.presets(integral), delay, None, stop, "lock_full", 0.0, start_state)
    _, rows, _, cpu = lock.run(corner, "lock_full", deck)
    track = loop_deck.aligned(rows)
    faults = lock.settling_verdict(track, fit.window_ui)
    for fault in faults:
        note(f"lock_full: {fault}")
    if len(track) < lock.WINDOW_CYCLES + 2:
        raise BenchError(f"lock_full: {len(track)} aligned cycles, too few to judge")
    last = track[-lock.WINDOW_CYCLES:]
    locked = not faults
    note(f"lock_full: start PHE {track[0]['phe']:+.3f} UI, lock window +-{fit.window_ui:.4f} UI, "
         f"PHE {lock.summary(track)}")
    note(f"lock_full: fine codes {' '.join(str(row['fine']) for row in track)}")
    figure("locked_full", int(locked))
    figure("full_start_phe_ui", track[0]["phe"])
    figure("full_worst_final_phe_ui", max(abs(row["phe"]) for row in last))
    figure("full_cpu_minutes", cpu, 3)
    note(f"locked_full: lock_full, schematic, {corner.name}, every block on transistors, {FULL_CYCLES} reference "
         f"cycles from a {lock.START_ERROR_UI} UI phase error")


if __name__ == "__main__":
    common.main(body)
