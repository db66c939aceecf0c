"""Shared plumbing of the command benches: corner, decks, ngspice runs and figures."""

import os
import re
import resource
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MEASURE = ROOT / "build" / "bin" / "measure"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(key)]
        if missing:
            raise BenchError("not started by signoff: " + ", ".join(missing) + " unset (use 'signoff sim')")
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.seed = int(os.environ.get("SIGNOFF_SEED") or 1)
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])

    def includes(self, kit_cells=False):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if kit_cells:
            lines.append(f".include {KIT_CELLS}")
        return "\n".join(lines)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


_thread_cpu = threading.local()


def thread_ngspice_seconds():
    """CPU seconds of the ngspice runs that this thread has waited for, so that runs made side by side in
    threads are each charged with their own simulator time."""
    return getattr(_thread_cpu, "seconds", 0.0)


def ngspice(folder, name, deck, timeout_minutes=60):
    """Write deck as NAME.cir in folder, run it in batch mode and return its log text."""
    folder = Path(folder)
    deck_path = folder / f"{name}.cir"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    # the two streams go to files of their own and are joined afterwards, stdout first, because in one file the
    # buffered stdout lands out of order against stderr and the benches read stdout's sequence of echo lines
    error_path = folder / f"{name}.stderr"
    with open(log_path, "w") as log_file, open(error_path, "w") as error_file:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log_file, stderr=error_file)
        expired = threading.Event()

        def stop():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout_minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    run_seconds = usage.ru_utime + usage.ru_stime
    _thread_cpu.seconds = thread_ngspice_seconds() + run_seconds
    # each run's simulator time, for finding where a bench spends its budget
    with open(folder / "cpu_seconds.txt", "a") as ledger:
        ledger.write(f"{name} {run_seconds:.1f}\n")
    log = log_path.read_text(errors="replace") + error_path.read_text(errors="replace")
    log_path.write_text(log)
    error_path.unlink()
    if expired.is_set():
        raise BenchError(f"ngspice {name} had not finished after {timeout_minutes} minutes")
    failed = run_failures(log)
    if process.returncode != 0 or failed:
        raise BenchError(f"ngspice {name} failed (exit {process.returncode}): {failed[:3]}; see {log_path}")
    return log


def run_failures(log):
    """Lines of an ngspice log that void its run.

    An error inside a dynamic gmin attempt is forgiven only when ngspice gave that attempt up and then completed
    true gmin stepping, since the operating point is then found afresh.
    """
    failed, attempt, abandoned = [], None, []
    for line in log.splitlines():
        lower = line.strip().lower()
        if "starting dynamic gmin stepping" in lower:
            attempt = []
        elif attempt is not None and "dynamic gmin stepping failed" in lower:
            abandoned, attempt = attempt, None
        elif "true gmin stepping completed" in lower:
            abandoned = []
        elif lower.startswith(("error", "fatal")) or "simulation(s) aborted" in lower or "timestep too small" in lower:
            (attempt if attempt is not None else failed).append(line)
    return failed + (attempt or []) + abandoned


def measure(*arguments):
    """Run the measurement tool and return its figures as a dict."""
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing: run 'make' first")
    done = subprocess.run([str(MEASURE), *map(str, arguments)], capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure {' '.join(map(str, arguments))} failed: {done.stderr.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            figures[key.strip()] = value.strip()
    return figures


def meas_values(log, names):
    """Values of ngspice .meas results by name from a run's log; a missing one is a failure."""
    values = {}
    for name in names:
        found = re.search(rf"^{name}\s+=\s+(\S+)", log, re.MULTILINE)
        if not found:
            raise BenchError(f"measure {name} missing from the log")
        values[name] = float(found.group(1))
    return values


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def note(text):
    """A message that is not a figure: it must not contain '='."""
    print(text.replace("=", ":"), flush=True)


def main(body):
    """Run a bench body, print its CPU minutes, and exit non-zero on any failure."""
    try:
        body(Corner())
    except BenchError as error:
        print(f"bench failed: {error}".replace("=", ":"), file=sys.stderr)
        sys.exit(1)
    figure("cpu_minutes", cpu_seconds() / 60.0, 3)
