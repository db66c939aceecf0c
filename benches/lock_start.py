"""Start state of the closed-loop runs: node voltages from small runs of their own, restored with uic.

The whole loop is never solved for an operating point. The dco and bias settle alone with their codes held by
kit buffers and the header filter bypassed; the front end (receiver, retimer, converter and counter) takes its
operating point with ckv held low; and both are joined at a moment when the dco's ckv is low. A short rehearsal
of the dco side from that state, driven by the co-simulated logic as the loop drives it, gives the ckv edges that
the loop run will have, so that the reference can be placed where the loop starts in lock.
"""

import bisect
from pathlib import Path

import common
import cosim
import loop_deck
from common import BenchError, note
from loop_deck import Loop, REF_HZ
from pd import crossings

MAX_STEP = 20e-12
# the ring and its bias settle from their operating point with the filter bypassed: the filtered dco's gate has a
# time constant of 50 to 102 ns through the closed bypass over the corners, so six of the slowest; the last TAIL
# is kept
DCO_SETTLE = 600e-9
TAIL = 20e-9
# whether the dco has settled: its frequency over the first and second half of the tail
SETTLED_SHARE = 2e-4
REHEARSAL = 60e-9
FRONT_DELAY = 2.5e-9
FRONT_CYCLES = 5
# the logic's outputs on the dco side; the others belong to the front end
DCO_OUTPUTS = ["band", "fine", "park", "bypass", "bias_en"]
# ckv's inputs in the converter's chain gate, the retimer's clock inverter and the counter's clock buffer, which
# are not in the dco-side runs: 13.5 um of gate width at about 1.8 fF a um
CKV_INPUTS = 25e-15


def dco_side_output(node):
    return any(node == name or (node.startswith(name) and node[len(name):].isdigit()) for name in DCO_OUTPUTS)


def logic_levels(corner, folder, presets):
    """Levels (0 or 1) of the logic's outputs once it has left reset with these presets and before any ckr."""
    cosim.write_preset(folder, presets)
    outputs = cosim.OUTPUT_NODES
    lines = [f"* logic outputs after reset, {corner.name}", corner.includes(kit_cells=True),
             f"vlogic vdd_logic 0 {corner.vdd:.4g}",
             *[f"rtie_{node} {node} 0 1k" for node in cosim.INPUT_NODES],
             cosim.logic_instance(vpwr="vdd_logic", vgnd="0", vdd=corner.vdd).rstrip(),
             ".control", "tran 10p 3n 0 20p uic",
             *[f"meas tran level_{node} find v({node}) at=2.5n" for node in outputs],
             ".endc", ".end", ""]
    log = common.ngspice(folder, "lock_logic_levels", "\n".join(lines))
    volts = common.meas_values(log, [f"level_{node}" for node in outputs])
    levels = {}
    for node in outputs:
        value = volts[f"level_{node}"]
        if 0.2 * corner.vdd < value < 0.8 * corner.vdd:
            raise BenchError(f"logic output {node} sits at {value:.3f} V after reset")
        levels[node] = int(value > corner.vdd / 2)
    return levels


def held_outputs(loop, levels, nodes):
    """Logic outputs held at their levels, through the kit cells that the logic's instance would use."""
    for node in nodes:
        inverted = node in cosim.INVERTED_OUTPUTS
        cell = "sky130_fd_sc_hd__inv_2" if inverted else "sky130_fd_sc_hd__buf_2"
        loop.add(f"vhold_{node} logic_a_{node} 0 {(levels[node] ^ inverted) * loop.vdd:.4g}",
                 f"xlogic_buf_{node} logic_a_{node} 0 0 vdd_logic vdd_logic {node} {cell}")


def has_bypass(corner):
    return "bypass" in loop_deck.subckt_ports(corner.netlist, "dco")


def dco_side(loop, corner):
    loop.dco()
    loop.bias()
    loop.outbuf()
    loop.add(f"cckv_inputs ckv 0 {CKV_INPUTS:.3g}")


def settle_dco(corner, folder, levels):
    """The dco, bias and output buffer alone with the codes held and the header filter bypassed.

    Returns every node's voltage at a moment in the last low half period of ckv, the supplies' currents there,
    and the frequency of the tail.
    """
    held = {node: level for node, level in levels.items() if dco_side_output(node)}
    if has_bypass(corner):
        held["bypass"] = 1
    loop = Loop(corner, "amphora-tick lock_dco: dco and bias settling, codes held, filter bypassed")
    loop.supplies()
    loop.wires(["ckv"])
    held_outputs(loop, held, sorted(held))
    dco_side(loop, corner)
    text = loop.text(DCO_SETTLE, MAX_STEP, ["all"], "lock_dco_all.txt", start=DCO_SETTLE - TAIL)
    common.ngspice(folder, "lock_dco", text)
    times, columns = loop_deck.read_table(Path(folder) / "lock_dco_all.txt")
    if "ckv" not in columns:
        raise BenchError("the dco run saved no ckv")
    level = corner.vdd / 2
    rises = crossings(times, columns["ckv"], level)
    falls = crossings(times, columns["ckv"], level, falling=True)
    if len(rises) < 8:
        raise BenchError(f"the dco run has {len(rises)} ckv rises in its last {TAIL * 1e9:.0f} ns")
    half = len(rises) // 2
    early = (half - 1) / (rises[half - 1] - rises[0])
    late = (len(rises) - half - 1) / (rises[-1] - rises[half])
    if abs(late / early - 1) > SETTLED_SHARE:
        raise BenchError(f"the dco had not settled after {DCO_SETTLE * 1e9:.0f} ns: {early / 1e9:.5f} then "
                         f"{late / 1e9:.5f} GHz")
    moment = low_moment(rises, falls)
    voltages = loop_deck.values_at(times, columns, moment)
    note(f"lock_dco: {late / 1e9:.5f} GHz at the end of {DCO_SETTLE * 1e9:.0f} ns with the codes held, state taken "
         f"at {moment * 1e9:.3f} ns with ckv low")
    return voltages, late


def low_moment(rises, falls):
    """Middle of the last whole low half period: after a fall and before the rise that follows it."""
    for fall in reversed(falls):
        index = bisect.bisect_right(rises, fall)
        if index < len(rises):
            return 0.5 * (fall + rises[index])
    raise BenchError("no whole low half period of ckv in the dco run")


def front_end(corner, folder, levels):
    """Operating point of the receiver, retimer, converter and counter with ckv held low and the reference sine
    at its mean, then a few reference cycles from it.

    Returns the operating point (node voltages and the supplies' branch currents), the time of each fref rise
    after the start of its reference cycle (s, by cycle) and the delay from fref to the first tap's clock.
    """
    # park also reaches the retimer
    held = [node for node in levels if not dco_side_output(node) or node == "park"]
    loop = Loop(corner, "amphora-tick lock_front: front end with ckv held low")
    loop.supplies()
    loop.wires()
    loop.reference_sine(FRONT_DELAY)
    loop.refrx()
    loop.retimer()
    loop.tdc()
    loop.vcount()
    held_outputs(loop, levels, held)
    for node in cosim.INPUT_NODES:
        loop.add(f"xlogic_load_{node} {node} 0 0 vdd_logic vdd_logic logic_load_{node}_y sky130_fd_sc_hd__inv_1")
    loop.add("vckv_hold ckv_hold 0 0", "rckv_hold ckv_hold ckv 50")

    # the operating point is taken once, and the cycles start from it with uic, which saves a second one
    common.ngspice(folder, "lock_front_op", loop.text(MAX_STEP, MAX_STEP, ["v(fref)"], "lock_front_op.dat",
                                                      before=["op", "print all > lock_front_op.txt", "quit"]))
    # the holding source's own node is not in the loop's deck
    voltages = {name: value for name, value in loop_deck.read_voltages(Path(folder) / "lock_front_op.txt").items()
                if name != "ckv_hold"}
    stop = FRONT_DELAY + (FRONT_CYCLES + 0.5) / REF_HZ
    start = loop_deck.node_voltages(voltages)
    common.ngspice(folder, "lock_front", loop.text(stop, MAX_STEP, ["v(fref)", "v(xtdc.ck0)"], "lock_front.dat",
                                                   initial=start))
    data = Path(folder) / "lock_front.dat"
    level = corner.vdd / 2
    fref = loop_deck.edge_times(data, "v(fref)", level)
    clock = loop_deck.edge_times(data, "v(xtdc.ck0)", level)
    delays = receiver_delays(fref, FRONT_DELAY, FRONT_CYCLES)
    tree = [later - edge for edge in fref for later in clock[bisect.bisect_right(clock, edge):][:1]
            if later - edge < 0.25 / REF_HZ]
    if len(tree) < FRONT_CYCLES - 1:
        raise BenchError(f"lock_front: {len(tree)} converter clock edges after {len(fref)} fref edges")
    tree_delay = sorted(tree)[len(tree) // 2]
    note(f"lock_front: receiver delay {' '.join(f'{delay * 1e12:.1f}' for delay in delays)} ps by cycle, "
         f"first tap's clock {tree_delay * 1e12:.1f} ps after fref")
    return voltages, delays, tree_delay


def receiver_delays(fref, delay, cycles):
    """Time of each fref rise after the start of its reference cycle, for the first cycles.

    The sine starts at its mean at delay and rises, so its cycles start at delay + k / REF_HZ; the receiver
    inverts, so fref rises about half a cycle later. Every cycle must hold exactly one fref rise.
    """
    delays = []
    for cycle in range(cycles):
        begin = delay + cycle / REF_HZ
        inside = [edge - begin for edge in fref if 0.0 <= edge - begin < 1 / REF_HZ]
        if len(inside) != 1:
            raise BenchError(f"{len(inside)} fref rises in reference cycle {cycle} of the front-end run")
        delays.append(inside[0])
    return delays


def supply_currents(voltages):
    """Currents into the chip from both supplies, from the sources' branch currents."""
    try:
        return {"vip": -voltages["vip#branch"], "vlogic": -voltages["vlogic#branch"]}
    except KeyError as missing:
        raise BenchError(f"no supply current {missing} in the saved state") from None


def joined_state(corner, dco_state, front_state):
    """One start state for the loop: the front end's nodes, then the dco side's over them, the supplies'
    inductors carrying both sides' currents and vdd lowered by the sum through the 1 ohm feed."""
    state = loop_deck.node_voltages(front_state)
    state.update(loop_deck.node_voltages(dco_state))
    dco_currents, front_currents = supply_currents(dco_state), supply_currents(front_state)
    currents = {name: dco_currents[name] + front_currents[name] for name in dco_currents}
    for source, node in (("vip", "vdd"), ("vlogic", "vdd_logic")):
        state[node] = corner.vdd - currents[source]
    state["vip_r"], state["vlogic_r"] = state["vdd"], state["vdd_logic"]
    state["vip_src"] = state["vlogic_src"] = corner.vdd
    return state, currents


def rehearse(corner, folder, presets, dco_state):
    """The dco side from its settled state with the co-simulated logic driving its codes, as the loop run starts.

    Returns ckv's rises over the rehearsal, from the start of the run.
    """
    cosim.write_preset(folder, presets)
    currents = supply_currents(dco_state)
    loop = Loop(corner, "amphora-tick lock_rehearsal: dco side from its settled state, codes from the logic", (),
                cosim.logic_instance(vpwr="vdd_logic", vgnd="0", vdd=corner.vdd), {})
    loop.supplies(currents)
    loop.wires(["ckv"])
    dco_side(loop, corner)
    for node in cosim.INPUT_NODES:
        loop.add(f"rtie_{node} {node} 0 1k")
    state = loop_deck.node_voltages(dco_state)
    text = loop.text(REHEARSAL, MAX_STEP, ["v(ckv)"], "lock_rehearsal.dat", initial=state)
    common.ngspice(folder, "lock_rehearsal", text)
    rises = loop_deck.edge_times(Path(folder) / "lock_rehearsal.dat", "v(ckv)", corner.vdd / 2)
    if len(rises) < 20:
        raise BenchError(f"the rehearsal has {len(rises)} ckv rises")
    return rises


def extend(rises, until, fit_count=10):
    """ckv rises carried on past the last one at the mean period of the last fit_count periods."""
    if len(rises) < fit_count + 1:
        raise BenchError(f"{len(rises)} ckv rises, {fit_count + 1} needed to carry them on")
    period = (rises[-1] - rises[-1 - fit_count]) / fit_count
    carried = list(rises)
    while carried[-1] < until:
        carried.append(carried[-1] + period)
    return carried, period


def phase_at(rises, time):
    """ckv's phase at time in periods, counted from the first rise."""
    index = bisect.bisect_right(rises, time) - 1
    if index < 0 or index + 1 >= len(rises):
        raise BenchError(f"no ckv rises around {time * 1e9:.3f} ns")
    return index + (time - rises[index]) / (rises[index + 1] - rises[index])


def reference_delay(rises, target, edge, receiver, sampling, earliest=0.0):
    """Delay of the sine's start that puts the converter's reading of reference edge number `edge` at ckv phase
    `target` (periods after a rise).

    The edge reaches fref receiver[edge] after its zero crossing, and the converter reads ckv sampling later
    (its clock tree less the chain's delay to tap 0). The earliest delay at or after `earliest` is taken: the
    sine must not start before time zero, where the front end's restored state has it at its mean.
    """
    ahead = edge / REF_HZ + receiver[edge] + sampling
    start = earliest
    phase = phase_at(rises, start + ahead)
    wanted = phase + ((target - phase) % 1.0)
    index = int(wanted)
    moment = rises[index] + (wanted - index) * (rises[index + 1] - rises[index])
    return moment - ahead


def rise_age(code, high_steps, taps=32):
    """Age in converter steps of ckv's latest rise at the sampling instant, read from a code as the logic's
    decoder reads it: bubbles suppressed by a majority of three, each edge half a tap past its flop, and with
    ckv low the rise is the second transition, or the fall plus the high half period beyond the chain."""
    bits = [code >> tap & 1 for tap in range(taps)]
    clean = [bits[0]] + [int(bits[tap - 1] + bits[tap] + bits[tap + 1] >= 2) for tap in range(1, taps - 1)] + [bits[-1]]
    transitions = [tap for tap in range(taps - 1) if clean[tap] != clean[tap + 1]]
    if not transitions:
        raise BenchError(f"converter code {code:08x} has no edge")
    if clean[0]:
        return transitions[0] + 0.5
    if len(transitions) > 1:
        return transitions[1] + 0.5
    return transitions[0] + 0.5 + high_steps
