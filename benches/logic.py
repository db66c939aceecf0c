#!/usr/bin/env python3
"""Self-checking logic bench around the model, and the Icarus reset test."""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import common
from common import BenchError, figure, note

ROOT = common.ROOT
MODEL = ROOT / "build" / "bin" / "amphora_model"
CASES = ROOT / "tests" / "cases" / "model"
RESET_TEST = ROOT / "tests" / "rtl" / "tb_reset.sv"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")

# counts, not seconds: the bench has a few hundred thousand reference cycles
# and the reset test a few hundred
MODEL_TIMEOUT_MINUTES = 20
RESET_TIMEOUT_MINUTES = 5


def summary(lines, what):
    found = [SUMMARY.match(line.strip()) for line in lines]
    found = [match for match in found if match]
    if not found:
        raise BenchError(f"{what} printed no 'N passed, N failed' line")
    passed, failed = int(found[-1][1]), int(found[-1][2])
    if passed + failed == 0:
        raise BenchError(f"{what} ran no checks")
    return passed, failed


def model_bench(folder):
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: run 'make model' first")
    try:
        done = subprocess.run([str(MODEL), "bench", str(CASES)], cwd=folder, capture_output=True, text=True,
                              timeout=MODEL_TIMEOUT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the model bench had not finished after {MODEL_TIMEOUT_MINUTES} minutes") from None
    (Path(folder) / "model_bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model bench stopped (exit {done.returncode}): {done.stderr.strip()[-300:]}")
    lines = done.stdout.splitlines()
    for line in lines:
        note(line)
    return summary(lines, "the model bench")


def reset_test(folder):
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv") if path.name != "cosim_top.sv")
    if not RESET_TEST.exists():
        raise BenchError(f"{RESET_TEST} is missing")
    image = Path(folder) / "tb_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(RESET_TEST.parent), "-o", str(image), "-s", "tb_reset",
                               str(RESET_TEST), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"the reset test does not compile: {compiled.stderr.strip()[-300:]}")
    try:
        done = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                              timeout=RESET_TIMEOUT_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the reset test had not finished after {RESET_TIMEOUT_MINUTES} minutes") from None
    (Path(folder) / "tb_reset.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the reset test stopped (exit {done.returncode})")
    return reset_counts(done.stdout.splitlines())


def reset_counts(lines):
    """Unknown outputs and other failures of the reset test's printout."""
    passed, failed = summary(lines, "the reset test")
    failures = [line for line in lines if line.startswith("FAIL")]
    if len(failures) != failed:
        raise BenchError(f"the reset test reports {failed} failures but prints {len(failures)} FAIL lines")
    unknown = [line for line in failures if "unknown output" in line]
    for line in failures:
        note(f"reset test: {line}")
    note(f"reset test: {passed} passed, {failed} failed")
    return len(unknown), failed - len(unknown)


def run(corner):
    folder = corner.folder
    passed, failed = model_bench(folder)
    unknown, other = reset_test(folder)
    note(f"model bench: {passed} passed, {failed} failed")
    figure("failures", failed + other)
    figure("unknown_outputs", unknown)


if __name__ == "__main__":
    common.main(run)
