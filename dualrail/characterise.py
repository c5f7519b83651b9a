import argparse
import os
import re
import sys
import time
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

import numpy

from dualrail import cells, lef, liberty, netlist, spice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = KIT / "libs.tech/combined/sky130.lib.spice"
KIT_LIBERTY = KIT / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"

CORNERS = {
    "tt_025C_1v80": {"process": "tt", "vdd": 1.8, "temp": 25.0},
    "ss_100C_1v60": {"process": "ss", "vdd": 1.6, "temp": 100.0},
}

# thresholds, as the kit's
DELAY = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# set-up edges, and the wait before the first edge
SETUP_RAMP = 20e-12
LEAD = 1e-9

# A least-width output device at ss takes about 10 ns per pF to the 50 % point, so the waits
# grow with the load. Every transient checks that its outputs have settled before its end.
WAIT = 2e-9
WAIT_PER_FARAD = 1.5e5
SETTLED = 0.01

# a step bound for every transient, and a tighter current tolerance for leakage in the pA range
MAX_STEP = 10e-12
ABSTOL = 1e-15

# Leakage is the power of all sources at the operating point, or for a cell that holds its state,
# their mean over the end of a long hold. An inner node that only devices in subthreshold reach
# settles for far longer than any transient: 20 ns after its edge, OR3B drew 46 times its leakage.
HOLD = 1e-6
HOLD_WINDOW = 100e-9
HOLD_STEP = 10e-9


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Event:
    """An edge on one input, from the levels that a sequence of set-up steps leaves.

    output is True or False for the output edge that follows, and None where the
    output holds (an input that moves alone); when is the Liberty condition.
    """
    pin: str
    rise: bool
    output: object
    setup: tuple
    when: str


@dataclass(frozen=True)
class State:
    when: str
    setup: tuple


def c2_events(pin, other):
    return (
        Event(pin, True, True, ((other, 1),), other),
        Event(pin, False, False, ((pin, 1), (other, 1), (other, 0)), f"!{other}"),
        Event(pin, True, None, (), f"!{other}"),
        Event(pin, False, None, ((pin, 1),), f"!{other}"),
    )


def unate_events(pins, positive):
    """Both edges of each pin while the others stay low, as the protocol presents them."""
    events = ()
    for pin in pins:
        when = "&".join(f"!{other}" for other in pins if other != pin) or None
        events += (Event(pin, True, positive, (), when), Event(pin, False, not positive, ((pin, 1),), when))
    return events


def alone_states(pins):
    """Every input low, then each input high alone; a cell without inputs has one state and no condition."""
    def when(high):
        return "&".join(pin if pin == high else f"!{pin}" for pin in pins) or None
    return (State(when(None), ()),) + tuple(State(when(pin), ((pin, 1),)) for pin in pins)


# tie cells have no input, so no event and no table
EVENTS = {
    "drt__c2_1": c2_events("A", "B") + c2_events("B", "A"),
    "drt__nor2b_1": unate_events(("A", "B"), False),
    "drt__or3b_1": unate_events(("A", "B", "C"), True),
    "drt__or3dummy_1": unate_events(("A",), True),
    "drt__nor3b_1": unate_events(("A", "B", "C"), False),
    "drt__inv_1": unate_events(("A",), False),
    "drt__inv_2": unate_events(("A",), False),
    "drt__tiehi_1": (),
    "drt__tielo_1": (),
}

STATES = {
    "drt__c2_1": (
        State("!A&!B&!Y", ()),
        State("A&!B&!Y", (("A", 1),)),
        State("!A&B&!Y", (("B", 1),)),
        State("A&B&Y", (("A", 1), ("B", 1))),
        State("A&!B&Y", (("A", 1), ("B", 1), ("B", 0))),
        State("!A&B&Y", (("A", 1), ("B", 1), ("A", 0))),
    ),
    "drt__nor2b_1": alone_states(("A", "B")),
    "drt__or3b_1": alone_states(("A", "B", "C")),
    "drt__or3dummy_1": alone_states(("A",)),
    "drt__nor3b_1": alone_states(("A", "B", "C")),
    "drt__inv_1": alone_states(("A",)),
    "drt__inv_2": alone_states(("A",)),
    "drt__tiehi_1": alone_states(()),
    "drt__tielo_1": alone_states(()),
}


# measurements

def crossing(time, value, level, rising, after=None):
    """First time after 'after' at which a waveform crosses level in the given sense."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise CharacteriseError("a waveform needs equal time and value vectors of two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise CharacteriseError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise CharacteriseError("time does not increase")
    below = value < level
    if rising:
        found = numpy.nonzero(below[:-1] & ~below[1:])[0]
    else:
        found = numpy.nonzero(~below[:-1] & below[1:])[0]
    if after is not None:
        found = found[time[found + 1] > after]
    if not len(found):
        sense = "rising" if rising else "falling"
        raise CharacteriseError(f"the waveform never crosses {level:.4g} {sense}"
                                + (f" after {after:.4g} s" if after is not None else ""))
    index = found[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def delay(time, source, sink, vdd, source_rise, sink_rise, after=None):
    start = crossing(time, source, DELAY * vdd, source_rise, after)
    return crossing(time, sink, DELAY * vdd, sink_rise, start) - start


def transition(time, value, vdd, rise, after=None):
    """20 % to 80 % time of an edge."""
    if rise:
        low = crossing(time, value, SLEW_LOW * vdd, True, after)
        return crossing(time, value, SLEW_HIGH * vdd, True, low) - low
    high = crossing(time, value, SLEW_HIGH * vdd, False, after)
    return crossing(time, value, SLEW_LOW * vdd, False, high) - high


def integral(time, value, start, stop):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if stop <= start or time[0] > start or time[-1] < stop:
        raise CharacteriseError(f"the waveform does not cover {start:.4g} s to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    values = numpy.interp(points, time, value)
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(points)) / 2)


def internal_energy(time, supply, vdd, start, stop, load, output_rise):
    """Energy drawn from the supplies over a window, less leakage and the load's C V^2 where it is charged.

    supply is the current into the VDD and VPB sources, which is negative where they deliver;
    leakage is taken as the current over the last tenth of the window.
    """
    drawn = -vdd * integral(time, supply, start, stop)
    tail = start + 0.9 * (stop - start)
    leakage = -vdd * integral(time, supply, tail, stop) / (stop - tail)
    energy = drawn - leakage * (stop - start)
    if output_rise:
        energy -= load * vdd * vdd
    return energy


# transients

def wait(load):
    return WAIT + WAIT_PER_FARAD * load


def schedule(inputs, setup, hold):
    """Input levels after each set-up step, and the start of the measured edge."""
    level = {pin: 0 for pin in inputs}
    edges = {pin: [] for pin in inputs}
    at = LEAD
    for pin, target in setup:
        if pin not in level:
            raise CharacteriseError(f"a set-up step drives {pin}, which is no input")
        if level[pin] == target:
            raise CharacteriseError(f"a set-up step drives {pin} to {target} twice")
        level[pin] = target
        edges[pin].append((at, SETUP_RAMP, target))
        at += hold
    return level, edges, at


def pwl(edges, vdd, start=0):
    points = [(0.0, start * vdd)]
    for at, ramp, level in edges:
        points.append((at, points[-1][1]))
        points.append((at + ramp, level * vdd))
    return "[ " + " ".join(f"{when:.6e} {value:.6g}" for when, value in points) + " ]"


@dataclass
class Run:
    name: str
    inputs: dict      # pin -> pwl vector
    load: float
    stop: float
    event: object = None
    slew: float = 0.0
    edge: float = 0.0
    ramp: float = 0.0
    state: object = None
    window: tuple = ()
    max_step: float = MAX_STEP
    operating_point: bool = False


def event_run(cell, event, slew, load, vdd, name):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    hold = wait(load)
    if cell.function is not None:
        # The inputs hold their levels before the edge from time zero, so the transient starts from the operating
        # point. A lattice node that only devices in subthreshold reach creeps for microseconds after a set-up
        # edge, and the edge is slowest once it has settled, which the protocol allows.
        level, _, _ = schedule(cell.inputs, event.setup, 0.0)
        start, edges, at = level, {pin: [] for pin in cell.inputs}, LEAD
    else:
        # a cell that holds its state has no single operating point, so its set-up edges start from all inputs low
        start = {pin: 0 for pin in cell.inputs}
        level, edges, at = schedule(cell.inputs, event.setup, hold)
    if level[event.pin] == int(event.rise):
        raise CharacteriseError(f"{cell.name}: {event.pin} is already {int(event.rise)} before its edge")
    edges[event.pin].append((at, ramp, int(event.rise)))
    stop = float(f"{at + ramp + hold:.6e}")
    return Run(name, {pin: pwl(edges[pin], vdd, start[pin]) for pin in cell.inputs}, load, stop, event=event,
               slew=slew, edge=at, ramp=ramp)


def state_run(cell, state, load, vdd, name):
    if cell.function is not None:
        # an operating point, because an inner node cut off by devices in subthreshold takes milliseconds
        level, _, _ = schedule(cell.inputs, state.setup, 0.0)
        levels = {pin: f"[ 0 {level[pin] * vdd:g} 1 {level[pin] * vdd:g} ]" for pin in cell.inputs}
        return Run(name, levels, load, 0.0, state=state, operating_point=True)
    if load is None:
        raise CharacteriseError(f"{cell.name}: a held state needs a load of the index")
    level, edges, at = schedule(cell.inputs, state.setup, wait(load))
    stop = float(f"{at + HOLD:.6e}")
    return Run(name, {pin: pwl(edges[pin], vdd) for pin in cell.inputs}, load, stop, state=state,
               window=(stop - HOLD_WINDOW, stop), max_step=HOLD_STEP)


def runs(cell, slews, loads, vdd):
    planned = []
    for number, event in enumerate(EVENTS[cell.name]):
        points = [(slew, loads[0]) for slew in slews] if event.output is None else \
            [(slew, load) for slew in slews for load in loads]
        for slew, load in points:
            planned.append(event_run(cell, event, slew, load, vdd, f"event{number}_{len(planned)}"))
    for number, state in enumerate(STATES[cell.name]):
        planned.append(state_run(cell, state, loads[0] if loads else None, vdd, f"state{number}"))
    return planned


def deck(cell, corner, netlist_path, planned):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    ports = " ".join(cell.ports)
    lines = [
        f"* {cell.name} at {corner}",
        f".lib {MODELS} {settings['process']}",
        f".temp {settings['temp']:g}",
        ".option seed=1",
        f".include {Path(netlist_path).resolve()}",
        f"Xcell {ports} {cell.name}",
        f"Vsupply VDD 0 {vdd:g}",
        "Vground VSS 0 0",
        f"Vnwell VPB 0 {vdd:g}",
        "Vsubstrate VNB 0 0",
    ]
    for pin in cell.inputs:
        lines.append(f"Vinput_{pin} {pin} 0 pwl(0 0 1e-9 0)")
    for pin in cell.outputs:
        lines.append(f"Cload_{pin} {pin} 0 1e-15")

    vectors = " ".join([f"v({pin})" for pin in cell.inputs + cell.outputs] +
                       ["i(vsupply)", "i(vnwell)"] + [f"i(vinput_{pin})" for pin in cell.inputs])
    lines += [".control", "set num_threads=1", "set wr_singlescale", "option numdgt=12",
              f"option abstol={ABSTOL:g}"]
    gear = False
    for run in planned:
        # the trapezoidal rule rings on the source currents once the steps grow long
        if run.state is not None and not gear:
            lines.append("option method=gear")
            gear = True
        for pin, vector in run.inputs.items():
            lines.append(f"alter @vinput_{pin.lower()}[pwl] = {vector}")
        for pin in cell.outputs:
            if run.load is not None:
                lines.append(f"alter cload_{pin.lower()} c = {run.load:.6e}")
        if run.operating_point:
            power = f"-{vdd:g} * (i(vsupply) + i(vnwell))" + "".join(
                f" - v({pin}) * i(vinput_{pin.lower()})" for pin in cell.inputs)
            lines += ["op", f"let {run.name} = {power}", f"print {run.name}", "destroy all"]
            continue
        lines.append(f"tran 1e-12 {run.stop:.6e} 0 {run.max_step:g}")
        lines.append(f"wrdata {run.name}.txt {vectors}")
        lines.append("destroy all")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# tables

def measure_event(cell, run, data, vdd):
    time = data[:, 0]
    columns = len(cell.inputs) + len(cell.outputs)
    values = {net: data[:, index + 1] for index, net in enumerate(cell.inputs + cell.outputs)}
    supply = data[:, columns + 1] + data[:, columns + 2]
    event = run.event
    output = values[cell.outputs[0]]
    source = values[event.pin]
    start = run.edge

    if event.output is None:
        settled_at = output[-1] / vdd
        if settled_at > SETTLED:
            raise CharacteriseError(f"{cell.name} {run.name}: the output moved where it should hold")
        energy = internal_energy(time, supply, vdd, start, run.stop, run.load, False)
        return {"energy": energy}

    final = 1.0 if event.output else 0.0
    if abs(output[-1] / vdd - final) > SETTLED:
        raise CharacteriseError(f"{cell.name} {run.name}: the output has not settled by the end "
                                f"({output[-1]:.4g} V)")
    # The output is read at the last sample at or before the edge. ngspice's sample at the edge can lie a
    # rounding error before the edge's time as computed here, and the next sample already carries the kick that
    # a fast input couples through the gate-drain capacitance (1.3 % of VDD on drt__inv_2 with 0.5 fF, 1 ps
    # into a 10 ps slew).
    before = max(numpy.searchsorted(time, start, side="right") - 1, 0)
    if abs(output[before] / vdd - (1 - final)) > SETTLED:
        raise CharacteriseError(f"{cell.name} {run.name}: the output is not at the other rail before the edge")
    result = {
        "delay": delay(time, source, output, vdd, event.rise, event.output, start),
        "transition": transition(time, output, vdd, event.output, start),
        "energy": internal_energy(time, supply, vdd, start, run.stop, run.load, event.output),
    }
    index = cell.inputs.index(event.pin)
    drawn = integral(time, data[:, columns + 3 + index], start, run.stop)
    result["capacitance"] = abs(drawn) / vdd
    return result


def measure_state(cell, run, data, vdd):
    """Mean power that all sources deliver: the supply, the nwell and the inputs."""
    columns = len(cell.inputs) + len(cell.outputs)
    power = -vdd * (data[:, columns + 1] + data[:, columns + 2])
    for index in range(len(cell.inputs)):
        power -= data[:, 1 + index] * data[:, columns + 3 + index]
    start, stop = run.window
    return integral(data[:, 0], power, start, stop) / (stop - start)


def resolved(power, vdd, where):
    """A state's power, zero where it lies inside the solver's current tolerance.

    A tie cell holds every node at a rail and the models have no gate current, so its
    operating point gives some 1e-17 W of either sign, which is no leakage.
    """
    floor = ABSTOL * vdd
    if power < -floor:
        raise CharacteriseError(f"{where}: the sources take {-power:.4g} W out of the cell")
    return power if power > floor else 0.0


def kit_index(kit_cell, corner):
    """The slew and load index of a kit cell's first delay table."""
    path = Path(str(KIT_LIBERTY).format(corner=corner))
    if not path.is_file():
        raise CharacteriseError(f"{path}: no kit Liberty for corner {corner}")
    cell = liberty.parse(liberty.cell_text(path, kit_cell)).one("cell")
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            for group in timing.groups:
                if group.kind == "cell_rise":
                    return group.values("index_1")[0], group.values("index_2")[0]
    raise CharacteriseError(f"{kit_cell} has no cell_rise table at {corner}")


def characterise(job):
    """One ngspice process computes every table of one cell at one corner."""
    name, corner, netlist_path, folder, index = job
    cell = cells.cell(name)
    if name not in EVENTS or name not in STATES:
        raise CharacteriseError(f"{name} has no events or states in dualrail/characterise.py")
    timed = {event.pin for event in EVENTS[name] if event.output is not None}
    untimed = [pin for pin in cell.inputs if pin not in timed]
    if untimed:
        raise CharacteriseError(f"{name}: no event moves the output from pin {untimed[0]}")

    # a cell without inputs has no table, so it takes no index
    if index is None:
        if cell.inputs:
            raise CharacteriseError(f"{name} has inputs but no index for its tables")
        index = ([], [])
    elif not cell.inputs:
        raise CharacteriseError(f"{name} has no inputs, so an index would give empty tables")
    vdd = CORNERS[corner]["vdd"]
    slews, loads = index
    subckt = netlist.read(netlist_path, name)
    if tuple(subckt.ports) != cell.ports:
        raise CharacteriseError(f"{netlist_path}: ports {' '.join(subckt.ports)}, expected {' '.join(cell.ports)}")

    folder = Path(folder)
    planned = runs(cell, [slew * 1e-9 for slew in slews], [load * 1e-12 for load in loads], vdd)
    begun = time.monotonic()
    log = spice.run(deck(cell, corner, netlist_path, planned), folder, f"{name}.{corner}")
    seconds = time.monotonic() - begun

    columns = 1 + len(cell.inputs) + len(cell.outputs) + 2 + len(cell.inputs)
    printed = dict(re.findall(r"^(state\d+) = (\S+)$", log, re.MULTILINE))
    events, leakage = {}, {}
    for run in planned:
        if run.operating_point:
            if run.name not in printed:
                raise CharacteriseError(f"{name} at {corner}: ngspice printed no {run.name}")
            leakage[run.state.when] = resolved(float(printed[run.name]), vdd, f"{name} {run.name} at {corner}")
            continue
        data = spice.table(folder / f"{run.name}.txt", columns - 1)
        if run.state is not None:
            leakage[run.state.when] = resolved(measure_state(cell, run, data, vdd), vdd,
                                               f"{name} {run.name} at {corner}")
        else:
            events.setdefault(run.event, []).append((run.slew, run.load, measure_event(cell, run, data, vdd)))
    return {"cell": name, "corner": corner, "slews": slews, "loads": loads, "events": events,
            "leakage": leakage, "seconds": seconds}


# liberty

# cells with rails and wells only, written with their area and supply pins
PHYSICAL = ("drt__fill_1", "drt__tap_1")
STATETABLE = 'statetable ("A B", "IQ") {\n    table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";\n}'


def figure(value):
    return f"{value:.10f}"


def row(values):
    return '"' + ", ".join(figure(value) for value in values) + '"'


def block(head, body):
    lines = [f"{head} {{"]
    for line in body:
        lines += ["    " + part for part in line.split("\n")]
    return "\n".join(lines + ["}"])


def table(kind, template, slews, loads, values):
    if not len(slews) or (loads is not None and not len(loads)):
        raise CharacteriseError(f"a {kind} table with an empty index")
    body = [f"index_1({row(slews)});"]
    if loads is not None:
        body.append(f"index_2({row(loads)});")
        body.append("values(" + ", \\\n       ".join(row(line) for line in values) + ");")
    else:
        body.append(f"values({row(values)});")
    return block(f'{kind} ("{template}")', body)


def grid(points, key, scale, slews, loads):
    found = {(slew, load): result[key] * scale for slew, load, result in points}
    try:
        return [[found[(slew * 1e-9, load * 1e-12)] for load in loads] for slew in slews]
    except KeyError:
        raise CharacteriseError(f"a {key} table misses a point of the index") from None


def line(points, key, scale, slews):
    found = {slew: result[key] * scale for slew, _, result in points}
    try:
        return [found[slew * 1e-9] for slew in slews]
    except KeyError:
        raise CharacteriseError(f"a {key} table misses a slew of the index") from None


def power_pins():
    pins = []
    for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")):
        body = [f'pg_type : "{kind}";', f'voltage_name : "{name}";']
        if kind in ("nwell", "pwell"):
            body.insert(0, 'physical_connection : "device_layer";')
        pins.append(block(f'pg_pin ("{name}")', body))
    return pins


def cell_group(result, size):
    cell = cells.cell(result["cell"])
    slews, loads = result["slews"], result["loads"]
    events = result["events"]
    body = [f"area : {figure(size)};"]
    leakage = result["leakage"]
    if not leakage or (None in leakage and len(leakage) > 1):
        raise CharacteriseError(f"{cell.name}: leakage needs either one state without a condition "
                                "or a condition on every state")
    body.append(f"cell_leakage_power : {figure(sum(leakage.values()) / len(leakage) * 1e9)};")
    for when, value in leakage.items():
        if when is not None:
            body.append(block("leakage_power ()", [f"value : {figure(value * 1e9)};", f'when : "{when}";']))
    body += power_pins()
    if cell.function is None:
        body.append(STATETABLE)

    # inputs
    for pin in cell.inputs:
        rising = [result_["capacitance"] for event, points in events.items() if event.pin == pin
                  and event.output is not None and event.rise for _, _, result_ in points]
        falling = [result_["capacitance"] for event, points in events.items() if event.pin == pin
                   and event.output is not None and not event.rise for _, _, result_ in points]
        if not rising or not falling:
            raise CharacteriseError(f"{cell.name}: no capacitance of pin {pin}")
        rise, fall = float(numpy.median(rising)) * 1e12, float(numpy.median(falling)) * 1e12
        pin_body = [f"capacitance : {figure((rise + fall) / 2)};", 'direction : "input";',
                    f"fall_capacitance : {figure(fall)};"]
        alone = {}
        for event, points in events.items():
            if event.pin == pin and event.output is None:
                alone.setdefault(event.when, {})[event.rise] = points
        for when, edges in sorted(alone.items()):
            if set(edges) != {True, False}:
                raise CharacteriseError(f"{cell.name}: pin {pin} moves alone on one edge only")
            pin_body.append(block("internal_power ()", [
                table("fall_power", "power_inputs_1", slews, None, line(edges[False], "energy", 1e12, slews)),
                table("rise_power", "power_inputs_1", slews, None, line(edges[True], "energy", 1e12, slews)),
                f'when : "{when}";']))
        pin_body += [f"max_transition : {figure(slews[-1])};", 'related_ground_pin : "VSS";',
                     'related_power_pin : "VDD";', f"rise_capacitance : {figure(rise)};"]
        body.append(block(f'pin ("{pin}")', pin_body))

    # output
    arcs = {}
    for event, points in events.items():
        if event.output is not None:
            arcs.setdefault((event.pin, event.when), {})[event.output] = (event, points)
    pin_body = ['direction : "output";']
    if cell.function is not None:
        pin_body.append(f'function : "{cell.function}";')
    else:
        pin_body.append('internal_node : "IQ";')
    power, timing = [], []
    for (pin, when), edges in arcs.items():
        senses = {event.rise == output for output, (event, _) in edges.items()}
        if len(senses) != 1:
            raise CharacteriseError(f"{cell.name}: the arc from {pin} is not unate")
        condition = [f'when : "{when}";', f'sdf_cond : "{when}";'] if when else []
        power_body, timing_body = [], [f'related_pin : "{pin}";',
                                       f'timing_sense : "{"positive_unate" if senses.pop() else "negative_unate"}";']
        for output in (False, True):
            if output not in edges:
                continue
            points = edges[output][1]
            edge = "rise" if output else "fall"
            timing_body.append(table(f"cell_{edge}", "del_1_7_7", slews, loads,
                                     grid(points, "delay", 1e9, slews, loads)))
            timing_body.append(table(f"{edge}_transition", "del_1_7_7", slews, loads,
                                     grid(points, "transition", 1e9, slews, loads)))
            power_body.append(table(f"{edge}_power", "power_outputs_1", slews, loads,
                                    grid(points, "energy", 1e12, slews, loads)))
        power.append(block("internal_power ()", power_body + [f'related_pin : "{pin}";'] + condition))
        timing.append(block("timing ()", timing_body + condition))
    pin_body += power
    if arcs:
        pin_body.append(f"max_capacitance : {figure(loads[-1])};")
    pin_body += ['related_ground_pin : "VSS";', 'related_power_pin : "VDD";']
    pin_body += timing
    body.append(block(f'pin ("{cell.outputs[0]}")', pin_body))
    return block(f'cell ("{cell.name}")', body)


def physical_group(name, size):
    body = [f"area : {figure(size)};", "cell_leakage_power : 0.0000000000;", "dont_touch : true;",
            "dont_use : true;"] + power_pins()
    return block(f'cell ("{name}")', body)


def area(lef_folder, name):
    _, width, height = lef.size(Path(lef_folder) / f"{name}.lef", name)
    return width * height


def library(corner, results, lef_folder):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    templates = [
        block('power_lut_template ("power_inputs_1")',
              ['variable_1 : "input_transition_time";', 'index_1("1, 2, 3, 4, 5, 6, 7");']),
        block('power_lut_template ("power_outputs_1")',
              ['variable_1 : "input_transition_time";', 'variable_2 : "total_output_net_capacitance";',
               'index_1("1, 2, 3, 4, 5, 6, 7");', 'index_2("1, 2, 3, 4, 5, 6, 7");']),
        block('lu_table_template ("del_1_7_7")',
              ['variable_1 : "input_net_transition";', 'variable_2 : "total_output_net_capacitance";',
               'index_1("1, 2, 3, 4, 5, 6, 7");', 'index_2("1, 2, 3, 4, 5, 6, 7");']),
    ]
    header = [
        'technology ("cmos");', 'delay_model : "table_lookup";', 'time_unit : "1ns";', 'voltage_unit : "1V";',
        'leakage_power_unit : "1nW";', 'current_unit : "1mA";', 'pulling_resistance_unit : "1kohm";',
        "capacitive_load_unit (1.0000000000, \"pf\");", "default_cell_leakage_power : 0.0000000000;",
        "default_fanout_load : 1.0000000000;", "default_inout_pin_cap : 0.0000000000;",
        "default_input_pin_cap : 0.0000000000;", "default_output_pin_cap : 0.0000000000;",
        f'default_operating_conditions : "{corner}";',
        f"input_threshold_pct_fall : {figure(DELAY * 100)};", f"input_threshold_pct_rise : {figure(DELAY * 100)};",
        f"output_threshold_pct_fall : {figure(DELAY * 100)};", f"output_threshold_pct_rise : {figure(DELAY * 100)};",
        f"slew_lower_threshold_pct_fall : {figure(SLEW_LOW * 100)};",
        f"slew_lower_threshold_pct_rise : {figure(SLEW_LOW * 100)};",
        f"slew_upper_threshold_pct_fall : {figure(SLEW_HIGH * 100)};",
        f"slew_upper_threshold_pct_rise : {figure(SLEW_HIGH * 100)};",
        "slew_derate_from_library : 1.0000000000;",
        f"nom_process : 1.0000000000;", f"nom_temperature : {figure(settings['temp'])};",
        f"nom_voltage : {figure(vdd)};",
        f'voltage_map ("VDD", {figure(vdd)});', 'voltage_map ("VSS", 0.0000000000);',
        f'voltage_map ("VPB", {figure(vdd)});', 'voltage_map ("VNB", 0.0000000000);',
        block(f'operating_conditions ("{corner}")',
              [f"process : 1.0000000000;", f"temperature : {figure(settings['temp'])};",
               f"voltage : {figure(vdd)};", 'tree_type : "balanced_tree";']),
    ] + templates
    groups = [physical_group(name, area(lef_folder, name)) for name in PHYSICAL]
    for result in sorted(results, key=lambda result: result["cell"]):
        groups.append(cell_group(result, area(lef_folder, result["cell"])))
    text = block(f'library ("drt__{corner}")', header + groups)
    return f"/* written by dualrail/characterise.py from the netlists of signoff extract */\n{text}\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m dualrail.characterise")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--cells", nargs="*", default=sorted(name for name in EVENTS))
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--points", type=int, default=7, help="the first N slews and loads of the index only")
    options = parser.parse_args(arguments)

    jobs = []
    for corner in options.corners:
        if corner not in CORNERS:
            raise CharacteriseError(f"no corner {corner}")
        for name in options.cells:
            cell = cells.cell(name)
            index = None
            if cell.inputs:
                if not cell.kit:
                    raise CharacteriseError(f"{name} has inputs but no kit cell to take an index from")
                slews, loads = kit_index(cell.kit, corner)
                index = (slews[:options.points], loads[:options.points])
            netlist_path = Path(options.netlists) / f"{name}.spice"
            jobs.append((name, corner, netlist_path, Path(options.work) / corner / name, index))

    # one worker for each core that this process may run on, so that taskset bounds the pool
    with Pool(min(len(jobs), len(os.sched_getaffinity(0)))) as pool:
        results = pool.map(characterise, jobs, chunksize=1)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    times = ["cell,corner,seconds,transients"]
    for corner in options.corners:
        chosen = [result for result in results if result["corner"] == corner]
        (out / f"drt__{corner}.lib").write_text(library(corner, chosen, options.lef))
        for result in chosen:
            count = sum(len(points) for points in result["events"].values()) + len(result["leakage"])
            times.append(f"{result['cell']},{corner},{result['seconds']:.1f},{count}")
    (out / "times.csv").write_text("\n".join(times) + "\n")
    print("\n".join(times))


if __name__ == "__main__":
    try:
        main()
    except (CharacteriseError, spice.SpiceError, netlist.NetlistError, liberty.LibertyError,
            lef.LefError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
