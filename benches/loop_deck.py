"""Closed-loop decks shared by the lock benches: blocks on transistors or behavioural, the logic, stimulus and probes."""

import bisect
import heapq
import itertools
import math
import re
import shutil
import subprocess
import threading
from concurrent.futures import Future
from pathlib import Path

import common
from common import BenchError

BEHAVIOURAL = Path(__file__).resolve().parent / "behav"
REF_HZ = 100e6
REF_AMPLITUDE = 0.5
EDGE = 60e-12
WIRE = 20e-15
OUT_LOAD = 0.5e-12
DECOUPLING = 200e-12
# output delay of the behavioural stand-ins
COSIM_DELAY = 25e-12

# d_cosim instances need distinct irreversible values, else ngspice crashes on the second one;
# the logic's instance keeps the default of 1
IRREVERSIBLE = {"dco": 2, "vcount": 3, "tdc": 4, "retimer": 5}

# the stock verilator shim frees its context on return and shifts vector bits as int
SHIM_PATCHES = (
    ("const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};",
     "VerilatedContext *contextp = new VerilatedContext;"),
    ("new Vlng{contextp.get()}", "new Vlng{contextp}"),
    ("(1 << (msb - index))", "(1ULL << (msb - index))"),
    ("(1 << i)", "(1ULL << i)"),
)


def bits(name, count):
    return [f"{name}{k}" for k in range(count)]


def msb_first(name, count):
    return [f"{name}{k}" for k in reversed(range(count))]


def shim_sources():
    binary = shutil.which("ngspice")
    if not binary:
        raise BenchError("ngspice is not on PATH")
    source = Path(binary).resolve().parent.parent / "share/ngspice/scripts/src"
    if not (source / "verilator_shim.cpp").exists():
        raise BenchError(f"no verilator shim under {source}")
    return source


def build_behavioural(folder, name):
    """Build benches/behav/behav_NAME.sv into a d_cosim library in folder and return its path."""
    folder = Path(folder) / "behav"
    library = folder / name / f"behav_{name}.so"
    source = BEHAVIOURAL / f"behav_{name}.sv"
    if library.exists() and library.stat().st_mtime > source.stat().st_mtime:
        return library
    if (folder / name).exists():
        shutil.rmtree(folder / name)

    shim = folder / "shim"
    if not shim.exists():
        shutil.copytree(shim_sources(), shim / "src")
        path = shim / "src" / "verilator_shim.cpp"
        text = path.read_text()
        for old, new in SHIM_PATCHES:
            if old not in text:
                raise BenchError(f"verilator shim has changed, cannot patch: {old}")
            text = text.replace(old, new)
        path.write_text(text)
        (folder / "exports.map").write_text("{ global: Cosim_setup; local: *; };\n")

    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(source, work / f"behav_{name}.v")
    (work / ".spiceinit").write_text(f"setcs sourcepath = ( {shim.resolve()} $sourcepath )\n")
    done = subprocess.run(["ngspice", "vlnggen", "--", "--timing", "-Wno-fatal", "--sched-zero-delay",
                           "--build-jobs", "1", f"behav_{name}.v"],
                          cwd=work, capture_output=True, text=True)
    (work / "build.log").write_text(done.stdout + done.stderr)
    objects = work / f"behav_{name}_obj_dir"
    if not (objects / "Vlng__ALL.a").exists():
        raise BenchError(f"verilator build of behav_{name} failed, see {work / 'build.log'}")

    # two verilated libraries in one ngspice resolve each other's symbols, so only the entry point is exported
    parts = [objects / part for part in ("verilator_shim.o", "verilated.o", "verilated_threads.o",
                                         "verilated_timing.o", "Vlng__ALL.a")]
    done = subprocess.run(["g++", "--shared", *map(str, parts), f"-Wl,--version-script={folder / 'exports.map'}",
                           "-Wl,-Bsymbolic", "-pthread", "-o", str(library)], capture_output=True, text=True)
    if done.returncode != 0 or not library.exists():
        raise BenchError(f"link of behav_{name} failed: {done.stderr.strip()[:300]}")
    return library


class Loop:
    """One closed-loop deck. Blocks listed in behavioural are stand-ins, the others come from the ip netlist."""

    def __init__(self, corner, title, behavioural=(), logic_text="", libraries=None):
        self.corner = corner
        self.vdd = corner.vdd
        self.title = title
        self.behavioural = set(behavioural)
        self.logic_text = logic_text
        self.libraries = libraries or {}
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def bridges(self):
        half = self.vdd / 2
        return [
            f".model to_bit adc_bridge(in_low={half:.4g} in_high={half:.4g} rise_delay=1p fall_delay=1p)",
            f".model to_level dac_bridge(out_low=0 out_high={self.vdd:.4g} out_undef={half:.4g} "
            f"input_load=1e-15 t_rise={EDGE:.3g} t_fall={EDGE:.3g})",
        ]

    def cosim(self, name, inputs, outputs):
        # an output delay of at least the largest time step keeps d_cosim from cutting back a step it has
        # already run past, which left the stand-ins ahead of ngspice ("XSPICE time is behind vtime")
        model = f"behav_{name}"
        library = self.libraries[name]
        self.add(f"a_{name} [{' '.join(n + '_b' for n in inputs)}] [{' '.join(n + '_d' for n in outputs)}] {model}",
                 f".model {model} d_cosim simulation=\"{library}\" delay={COSIM_DELAY:g} "
                 f"irreversible={IRREVERSIBLE[name]}")
        for net in inputs:
            self.add(f"a_{name}_{net} [{net}] [{net}_b] to_bit")

    def level(self, name, net):
        """A behavioural output reaches analog nets through a bridge and a kit buffer, never straight."""
        self.add(f"a_{name}_{net} [{net}_d] [{net}_a] to_level",
                 f"x_{name}_{net} {net}_a 0 0 vdd vdd {net} sky130_fd_sc_hd__buf_2")

    # blocks

    def reference_pulse(self, delay):
        """A square reference straight onto fref, for the closure without the receiver."""
        high = 0.5 / REF_HZ - EDGE
        self.add(f"vref ref_src 0 pulse(0 {self.vdd:.4g} {delay:.6e} {EDGE:.3g} {EDGE:.3g} {high:.6e} {1 / REF_HZ:.6e})",
                 "rref ref_src fref 50")

    def reference_sine(self, delay=0.0, step_ui=0.0, step_at=None, step_width=2e-9, ckv_hz=1e9):
        """Sine from 50 ohm into the receiver, flat at its mean until delay and rising from there.

        Starting at the mean keeps the receiver's coupling capacitor at its running charge; a sine that starts
        elsewhere leaves the input bias to settle over the 0.2 us of the feedback resistor and the capacitor.
        A phase step advances the reference by step_ui ckv periods, ramped in over step_width.
        """
        omega = 2 * math.pi * REF_HZ
        if step_ui and step_at is not None:
            shift = step_ui / ckv_hz
            advance = f"pwl(time, 0, 0, {step_at:.6e}, 0, {step_at + step_width:.6e}, {shift:.6e}, 1, {shift:.6e})"
            self.add(f"bref ref_src 0 v = {REF_AMPLITUDE}*sin({omega:.10e}*(time - {delay:.6e} + {advance}))"
                     f"*u(time - {delay:.6e})")
        else:
            self.add(f"vref ref_src 0 sin(0 {REF_AMPLITUDE} {REF_HZ:.6e} {delay:.6e} 0 0)")
        self.add("rref ref_src ref_in 50")

    def instance(self, cell, nets=None):
        self.add(instance_line(self.corner.netlist, cell, nets))

    def refrx(self):
        self.instance("refrx", {"low": "refrx_low"})

    def retimer(self):
        if "retimer" in self.behavioural:
            self.cosim("retimer", ["fref", "ckv", "park"], ["ckr"])
            self.level("retimer", "ckr")
        else:
            self.instance("retimer")

    def tdc(self):
        taps = bits("q", 32)
        if "tdc" in self.behavioural:
            self.cosim("tdc", ["fref", "ckv", "tdc_open", "tdc_en"], msb_first("q", 32))
            for net in taps:
                self.level("tdc", net)
        else:
            self.instance("tdc", {"en": "tdc_en"})

    def vcount(self):
        if "vcount" in self.behavioural:
            self.cosim("vcount", ["ckv", "ckr", "rstb", "wide", *msb_first("open_at", 4)],
                       ["tdc_open", "lsb", *msb_first("cnt", 4)])
            for net in ["tdc_open", "lsb", *bits("cnt", 4)]:
                self.level("vcount", net)
            # the stand-in's bridge draws nothing, so a kit input stands for the counter's clock load
            self.add("x_vcount_load ckv 0 0 vdd vdd vcount_load_y sky130_fd_sc_hd__inv_2")
        else:
            self.instance("vcount")
        self.add("rrstb rstb vdd 1k")

    def dco(self):
        if "dco" in self.behavioural:
            self.cosim("dco", ["park", *msb_first("fine", 8)], ["ckv_stand"])
            # the stand-in makes the inverse of ckv, so the kit inverter restores it with real edges
            self.add("a_dco_ckv [ckv_stand_d] [ckv_stand] to_level",
                     "x_dco_driver ckv_stand 0 0 vdd vdd ckv sky130_fd_sc_hd__inv_4")
        else:
            self.instance("dco")

    def bias(self):
        self.instance("bias", {"en": "bias_en"})

    def outbuf(self):
        self.instance("outbuf")
        self.add(f"cout clk_out 0 {OUT_LOAD:.3g}")

    def supplies(self, currents=None):
        """Both supplies through 1 ohm and 1 nH to on-chip decoupling. currents gives the inductors' starting
        currents (A, into the chip) for a start from restored node voltages."""
        currents = currents or {}
        start = {name: f" ic={currents[name]:.6e}" if name in currents else "" for name in ("vip", "vlogic")}
        self.add(f"vip vip_src 0 {self.vdd:.4g}", "rip vip_src vip_r 1", f"lip vip_r vdd 1n{start['vip']}",
                 f"cip vdd 0 {DECOUPLING:.3g}",
                 f"vlogic vlogic_src 0 {self.vdd:.4g}", "rlogic vlogic_src vlogic_r 1",
                 f"llogic vlogic_r vdd_logic 1n{start['vlogic']}", f"clogic vdd_logic 0 {DECOUPLING:.3g}")

    def wires(self, nets=("ckv", "fref", "ckr")):
        for net in nets:
            self.add(f"cw_{net} {net} 0 {WIRE:.3g}")

    def text(self, stop, max_step, probes, data_file, start=0.0, initial=None, before=()):
        """The deck. initial maps node names to voltages: the run then starts from them with uic and no operating
        point. before holds control lines that run ahead of the transient."""
        head = [f"* {self.title}", self.corner.includes(kit_cells=True)]
        head += [".option method=trap klu", *self.bridges()]
        if initial:
            head += initial_conditions(initial)
        saved = [probe[2:-1] + "#branch" if probe.startswith("i(") else probe for probe in probes]
        control = [
            ".control",
            # xspice drops trtol to 1 for the whole circuit, which tripled the cpu time of a loop deck here;
            # the default of 7 moved fref, ckv and ckr edges by under 3 ps against it
            "set xtrtol=7",
            "set wr_singlescale",
            "set wr_vecnames",
            *before,
            f"save {' '.join(saved)}",
            f"tran {max_step:.4g} {stop:.6e} {start:.6e} {max_step:.4g}{' uic' if initial else ''}",
            f"wrdata {data_file} {' '.join(probes)}",
            "quit",
            ".endc",
        ]
        return "\n".join(head + [self.logic_text] + self.lines + control + [".end", ""])


class Runs:
    """Pieces of work run side by side in threads, each holding one of slots while it runs, so that no more than
    slots ngspice runs go at once when every piece runs its decks one after another. A waiting piece of lower
    rank takes the next free slot first. The ngspice seconds of each piece are added to its group."""

    def __init__(self, slots):
        if slots < 1:
            raise BenchError(f"{slots} simulator slots")
        self.free = slots
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.pending = []
        self.seconds = {}
        self.stopped = False

    def start(self, rank, function, *arguments, group=None):
        """Run function(*arguments) once a slot is free; returns its future."""
        future = Future()
        ticket = (rank, next(self.order))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
        thread = threading.Thread(target=self._work, args=(ticket, future, function, arguments, group), daemon=True)
        self.pending.append((thread, future))
        thread.start()
        return future

    def _work(self, ticket, future, function, arguments, group):
        with self.condition:
            while not (self.free and self.waiting[0] == ticket):
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            stopped = self.stopped
        before = common.thread_ngspice_seconds()
        result, failure = None, None
        try:
            if stopped:
                raise BenchError("not run, as an earlier piece of the bench failed")
            result = function(*arguments)
        except BaseException as error:
            failure = error

        # the seconds are counted before the future resolves, so that a caller reading them after its results
        # finds them all
        spent = common.thread_ngspice_seconds() - before
        with self.condition:
            self.seconds[group] = self.seconds.get(group, 0.0) + spent
            self.free += 1
            self.condition.notify_all()
        if failure is not None:
            future.set_exception(failure)
        else:
            future.set_result(result)

    def stop(self):
        """Skip every piece that has not started and wait for those that have, so that no ngspice outlives the
        bench."""
        with self.condition:
            self.stopped = True
        for thread, _ in self.pending:
            thread.join()

    def minutes(self, group):
        return self.seconds.get(group, 0.0) / 60


def node_voltages(values):
    """The circuit's nodes among saved vectors: no time, no branch current and no device-internal node (m.*),
    which ngspice's .ic does not reach ("IC on non-existent node"). Cell nets may carry # in their names
    (a_27_47#)."""
    return {name: value for name, value in values.items()
            if name != "time" and not name.endswith("#branch") and not name.startswith("m.")}


def initial_conditions(voltages, per_line=8):
    """.ic lines for node voltages."""
    items = [f"v({name})={value:.6g}" for name, value in sorted(node_voltages(voltages).items())]
    return [".ic " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def read_voltages(path):
    """Node voltages written by ngspice's 'print all' after an operating point, keyed by node name.
    Branch currents (name#branch) are kept under their own names."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no operating point in {path}")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        # a line without " = " leaves an empty value, which float refuses
        name, _, value = line.partition(" = ")
        try:
            values[name.strip().lower()] = float(value)
        except ValueError:
            raise BenchError(f"garbled operating-point line in {path.name}: {line}") from None
    if not values:
        raise BenchError(f"no node voltages in {path}")
    return values


def read_table(path):
    """A wrdata table with vector names and one time scale: (times, {name: values})."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"no waveform {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"waveform {path.name} has no rows")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise BenchError(f"waveform {path.name} has no time column")
    columns = [[] for _ in names]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"garbled row in {path.name}: {line[:80]}")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise BenchError(f"garbled row in {path.name}: {line[:80]}") from None
    return columns[0], {name: column for name, column in zip(names[1:], columns[1:]) if name != "time"}


def values_at(times, columns, when):
    """Every column of a table at one time, interpolated between the timepoints around it."""
    if not times[0] <= when <= times[-1]:
        raise BenchError(f"{when * 1e9:.3f} ns is outside the table's {times[0] * 1e9:.3f} to {times[-1] * 1e9:.3f} ns")
    index = min(max(bisect.bisect_right(times, when) - 1, 0), len(times) - 2)
    span = times[index + 1] - times[index]
    share = (when - times[index]) / span if span > 0 else 0.0
    return {name: values[index] + share * (values[index + 1] - values[index]) for name, values in columns.items()}


def edge_times(data, signal, level, falling=False, start=None, stop=None):
    arguments = [str(common.MEASURE), "edges", str(data), signal, "--level", str(level)]
    if falling:
        arguments.append("--falling")
    if start is not None:
        arguments += ["--from", str(start)]
    if stop is not None:
        arguments += ["--to", str(stop)]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure edges {signal} failed: {done.stderr.strip()}")
    return [float(line.split()[2]) for line in done.stdout.splitlines() if line.startswith("edge ")]


def fref_phases(data, level):
    """Time from the last ckv rise to each fref rise, in ckv periods, keyed by the fref edge time."""
    done = subprocess.run([str(common.MEASURE), "phase", str(data), "v(fref)", "v(ckv)", "--level", str(level)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"measure phase failed: {done.stderr.strip()}")
    return {float(line.split()[2]): float(line.split()[3]) for line in done.stdout.splitlines()
            if line.startswith("phase ")}


TRACE_COLUMNS = [("time", float), ("phe", float), ("fine", int), ("band", int), ("integral", float),
                 ("count", int), ("code", lambda text: int(text, 16)), ("parity", int), ("state", int),
                 ("tracking", int), ("locked", int), ("failed", int)]


def read_trace(folder):
    """The logic's trace: one row a ckr rise, with the PHE, codes and sample of the fref before."""
    path = Path(folder) / "logic_trace.txt"
    if not path.exists():
        raise BenchError(f"the logic wrote no trace in {folder}")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise BenchError(f"garbled trace line: {line}")
        try:
            row = {name: kind(value) for (name, kind), value in zip(TRACE_COLUMNS, fields)}
        except ValueError:
            raise BenchError(f"garbled trace line: {line}") from None
        row["time"] *= 1e-9
        rows.append(row)
    return rows


def sampled_fref(rows, fref_edges):
    """Attach to each trace row the fref edge that its sample came from, the last one before the previous ckr."""
    for row in rows:
        earlier = [edge for edge in fref_edges if edge < row["time"] - 0.5 / REF_HZ]
        row["fref"] = earlier[-1] if earlier else None
    return rows


def aligned(rows):
    """Rows from the first one that tracks, which carries the PHE of the aligning sample."""
    for index, row in enumerate(rows):
        if row["tracking"]:
            return rows[index:]
    return []


def subckt_ports(netlist, cell):
    """Ports of one subcircuit in their order, continuation lines included."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)$", text, re.M | re.I)
    if not found:
        raise BenchError(f"subcircuit {cell} not found in {netlist}")
    return [port for port in found.group(1).split() if "=" not in port]


def instance_line(netlist, cell, nets=None):
    """One block from the netlist, each port on the net of its own name unless nets says otherwise."""
    nets = {"vss": "0", **(nets or {})}
    return f"x{cell} {' '.join(nets.get(port, port) for port in subckt_ports(netlist, cell))} {cell}"

