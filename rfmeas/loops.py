"""Loop gain and phase margin of the bias loops, each broken in turn by a Tian probe at one element terminal."""

import argparse
import dataclasses
import os
import pathlib
import re
import subprocess
import sys

import numpy

from .wrdata import TableError, column, read_table

RANGES = {"hi": "{vdd}", "lo": "0"}
RETURN_NODE = "loop_return"
FAILURE = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|singular matrix|"
                     r"is not a valid .* line|undefined parameter|unable to open input file")


class LoopError(ValueError):
    pass


class NoCrossing(LoopError):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    lines: list
    parameters: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Break:
    """The netlist with the loop opened, and the flattened names of both sides of the break."""

    netlist: str
    input_node: str
    return_node: str


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits by lower-case name, and the lines outside any subcircuit."""
    subcircuits, outside, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"subcircuit {words[1]} starts inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subcircuit(words[1], ports, [], [word for word in words[2:] if "=" in word])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(".ends outside a subcircuit")
            subcircuits[current.name.lower()] = current
            current = None
        elif current is not None:
            current.lines.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise LoopError(f"subcircuit {current.name} has no .ends")
    return subcircuits, outside


def assemble(netlist, top, blocks):
    """The configured cells, the top cell, and each cell of the block files that the configuration does not list."""
    text = pathlib.Path(netlist).read_text() + "\n" + pathlib.Path(top).read_text()
    listed, _ = parse(text)
    for block in blocks:
        for name, cell in parse(pathlib.Path(block).read_text())[0].items():
            if name not in listed:
                text += "\n" + "\n".join([" ".join([".subckt", cell.name, *cell.ports, *cell.parameters]), *cell.lines, ".ends"])
    return text


def nodes_of(line):
    """The nodes of an element line, and for an instance its subcircuit name."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        if len(words) < 3:
            raise LoopError(f"instance line too short: {line}")
        return words[1:-1], words[-1]
    count = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}.get(kind)
    if count is None:
        raise LoopError(f"a loop can't be broken at element {words[0]}: only x r c l d v i m elements")
    if len(words) < count + 1:
        raise LoopError(f"element line too short: {line}")
    return words[1:count + 1], None


# an element named by its model and the two nets of its first two terminals, for example rppd(ba,vbo_a),
# since an extracted netlist renames the devices that a schematic names
BY_NETS = re.compile(r"(\w+)\((\w+),(\w+)\)")


def find(subcircuit, name):
    by_nets = BY_NETS.fullmatch(name)
    found = []
    for index, line in enumerate(subcircuit.lines):
        if by_nets is None:
            if line.split()[0].lower() == name.lower():
                return index
            continue
        model, first, second = (word.lower() for word in by_nets.groups())
        nodes, element_model = nodes_of(line) if line.split()[0][0].lower() in "xrcl" else ([], None)
        if (element_model or "").lower() == model and sorted(node.lower() for node in nodes[:2]) == sorted([first, second]):
            found.append(index)
    if len(found) == 1:
        return found[0]
    if len(found) > 1:
        raise LoopError(f"subcircuit {subcircuit.name} has {len(found)} elements {name}")
    raise LoopError(f"subcircuit {subcircuit.name} has no element {name}")


def terminal_of(nodes, terminal, name):
    """The 1-based terminal, given as a number or as the net that it is on."""
    if terminal.isdigit():
        return int(terminal)
    on_net = [position + 1 for position, node in enumerate(nodes) if node.lower() == terminal.lower()]
    if len(on_net) != 1:
        raise LoopError(f"{name} has {len(on_net)} terminals on net {terminal}")
    return on_net[0]


def replace_node(line, position, node):
    """The line with its node at position (0-based among the nodes) replaced."""
    words = line.split()
    kept = [index for index, word in enumerate(words) if "=" not in word]
    words[kept[position + 1]] = node
    return " ".join(words)


def replace_model(line, model):
    words = line.split()
    kept = [index for index, word in enumerate(words) if "=" not in word]
    words[kept[-1]] = model
    return " ".join(words)


def open_loop(text, top, top_nodes, instance, spec):
    """Break the loop named by spec (PATH:TERMINAL) inside the top cell instantiated as instance.

    PATH runs from the top cell through instance names to the element, for example xbias.Xr_ba, or
    xbias.rppd(ba,vbo_a) for the one rppd between those nets. TERMINAL counts the element's nodes from 1, or
    names the net that the terminal is on. The element's side of the break is taken as the loop's return
    (the element drives the net) and the rest of the net as its input. Named from the other side, a loop reads
    about -6 dB at low frequency and never crosses 0 dB.
    """
    path, _, terminal = spec.rpartition(":")
    if not path or not re.fullmatch(r"\w+", terminal):
        raise LoopError(f"loop {spec!r} is not PATH:TERMINAL")
    names = path.split(".")
    subcircuits, outside = parse(text)
    if top.lower() not in subcircuits:
        raise LoopError(f"no subcircuit {top}")
    cell = subcircuits[top.lower()]
    if len(top_nodes) != len(cell.ports):
        raise LoopError(f"{instance} has {len(top_nodes)} nodes and {top} {len(cell.ports)} ports")

    def flat(node, ports, prefix):
        if node == "0":
            return "0"
        return ports.get(node.lower(), f"{prefix}.{node}".lower())

    ports = {port.lower(): node.lower() for port, node in zip(cell.ports, top_nodes)}
    prefix, changed = instance.lower(), {}
    for depth, name in enumerate(names):
        index = find(cell, name)
        nodes, model = nodes_of(cell.lines[index])
        changed[cell.name.lower()] = cell
        if depth == len(names) - 1:
            break
        if model is None or model.lower() not in subcircuits:
            raise LoopError(f"{name} in {cell.name} is no instance of a subcircuit in the netlist")
        child = subcircuits[model.lower()]
        if len(nodes) != len(child.ports):
            raise LoopError(f"{name} has {len(nodes)} nodes and {child.name} {len(child.ports)} ports")
        # the cells below the top are copied, so that other instances of them stay closed
        copy = Subcircuit(f"{child.name}_loop", child.ports, list(child.lines), child.parameters)
        cell.lines[index] = replace_model(cell.lines[index], copy.name)
        ports = {port.lower(): flat(node, ports, prefix) for port, node in zip(child.ports, nodes)}
        prefix, cell = f"{prefix}.{name.lower()}", copy

    terminal = terminal_of(nodes, terminal, names[-1])
    if not 1 <= terminal <= len(nodes):
        raise LoopError(f"{names[-1]} has {len(nodes)} nodes, no terminal {terminal}")
    if any(word.lower() == RETURN_NODE for line in cell.lines for word in line.split()):
        raise LoopError(f"{cell.name} already has a net {RETURN_NODE}")
    input_node = flat(nodes[terminal - 1], ports, prefix)
    if input_node == "0":
        raise LoopError(f"terminal {terminal} of {names[-1]} is ground")
    cell.lines[index] = replace_node(cell.lines[index], terminal - 1, RETURN_NODE)

    body = [*outside]
    for sub in {**subcircuits, **changed}.values():
        body += [" ".join([".subckt", sub.name, *sub.ports, *sub.parameters]), *sub.lines, ".ends"]
    return Break("\n".join(body) + "\n", input_node, f"{prefix}.{RETURN_NODE}")


def loop_gain(voltage_input, voltage_return, current_return):
    """Loop gain from the two injections of a Tian probe.

    voltage_input and voltage_return are the node voltages on both sides during the voltage injection,
    current_return the probe source's branch current (into the return side) during a unit current injection
    into the input side. With Tv = -vr/vx and Ti = ir/ix, T = (Tv Ti - 1)/(Tv + Ti + 2), written here without
    a division that fails where the input side draws no current.
    """
    a, b = numpy.asarray(voltage_input), numpy.asarray(voltage_return)
    c = numpy.asarray(current_return)
    d = 1 - c
    return -(b * c + a * d) / (a * c - b * d + 2 * a * d)


def crossings(frequency, gain):
    """(frequency, phase margin in degrees) at each crossing of 0 dB.

    The phase is unwrapped from the lowest frequency, so a lag past 180 degrees reads as a negative margin.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if len(frequency) < 2 or numpy.any(numpy.diff(frequency) <= 0):
        raise LoopError("the sweep needs two or more rising frequencies")
    if not numpy.all(numpy.isfinite(gain)) or numpy.any(gain == 0):
        raise LoopError("the loop gain is not finite or is zero somewhere in the sweep")
    level = numpy.log(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    found = []
    for index in numpy.flatnonzero(numpy.sign(level[:-1]) != numpy.sign(level[1:])):
        fraction = level[index] / (level[index] - level[index + 1])
        where = numpy.exp(numpy.log(frequency[index]) + fraction * numpy.log(frequency[index + 1] / frequency[index]))
        angle = phase[index] + fraction * (phase[index + 1] - phase[index])
        found.append((float(where), float(180 - abs(angle))))
    return found


def phase_margin(frequency, gain):
    """The least phase margin over every crossing of 0 dB, and its frequency."""
    found = crossings(frequency, gain)
    if not found:
        peak = numpy.abs(gain).max()
        raise NoCrossing(f"the loop gain never crosses 0 dB from {frequency[0]:.3g} to {frequency[-1]:.3g} Hz "
                         f"(largest {20 * numpy.log10(peak):.1f} dB)")
    where, margin = min(found, key=lambda pair: pair[1])
    return margin, where


def deck(header, netlist, fixture, level, opened, sweep):
    start, stop, points = sweep
    return f"""loop gain, {opened.input_node} broken
.include "{header}"
.include "{netlist}"
.include "{fixture}"
.param hi_level={level}
vloop_probe {opened.input_node} {opened.return_node} dc 0 ac 1
iloop_probe 0 {opened.input_node} dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {points} {start} {stop}
wrdata voltage.txt v({opened.input_node}) v({opened.return_node}) i(vloop_probe)
alter @vloop_probe[acmag] = 0
alter @iloop_probe[acmag] = 1
ac dec {points} {start} {stop}
wrdata current.txt v({opened.input_node}) v({opened.return_node}) i(vloop_probe)
.endc
.end
"""


def batch(folder, name, text, tables, failure=FAILURE):
    """Run ngspice on the deck NAME.sp in its own folder and read the tables that it writes, or LoopError."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or failure.search(done.stdout + done.stderr):
        raise LoopError(f"ngspice failed, see {folder / (name + '.log')}")
    return [read_table(folder / table) for table in tables]


def simulate(folder, text):
    """The two tables of a loop-gain deck."""
    return batch(folder, "loop", text, ("voltage.txt", "current.txt"))


def measure(voltage, current, opened):
    frequency = numpy.real(column(voltage, "frequency"))
    if not numpy.allclose(frequency, numpy.real(column(current, "frequency"))):
        raise TableError("the two sweeps differ in frequency")
    gain = loop_gain(column(voltage, f"v({opened.input_node})"), column(voltage, f"v({opened.return_node})"),
                     column(current, "i(vloop_probe)"))
    return (*phase_margin(frequency, gain), gain[0])


def fixture_nodes(fixture, instance, top):
    for line in logical_lines(fixture.read_text()):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == instance.lower():
            if words[-1].lower() != top.lower():
                raise LoopError(f"{instance} in {fixture} is no instance of {top}")
            return words[1:-1]
    raise LoopError(f"{fixture} has no instance {instance}")


def arguments(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", action="append", required=True, metavar="NAME=PATH:TERMINAL[@RANGES]",
                        help="a loop and the ranges where it is closed (default: every range)")
    parser.add_argument("--top", default="circuits/pa.spice", help="file of the top cell")
    parser.add_argument("--blocks", nargs="*", default=[],
                        help="files of cells that the configuration does not list; a cell that it lists stays")
    parser.add_argument("--cell", default="pa")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--fixture", default="benches/loops.inc")
    parser.add_argument("--ranges", default="hi,lo")
    parser.add_argument("--sweep", default="1e3,1e11,40", help="start and stop in Hz, points a decade")
    return parser.parse_args(argv)


def run(options, netlist, header, folder):
    """Print each loop's margin in each range and the least of them; False where any loop failed."""
    text = assemble(netlist, options.top, options.blocks)
    fixture = pathlib.Path(options.fixture).resolve()
    top_nodes = fixture_nodes(fixture, options.instance, options.cell)
    start, stop, points = options.sweep.split(",")
    margins, good = [], True
    for entry in options.loop:
        name, _, spec = entry.partition("=")
        spec, _, only = spec.partition("@")
        labels = only.split(",") if only else options.ranges.split(",")
        if not re.fullmatch(r"\w+", name) or not spec or not set(labels) <= set(RANGES):
            raise LoopError(f"loop {entry!r} is not NAME=PATH:TERMINAL or NAME=PATH:TERMINAL@RANGES")
        opened = open_loop(text, options.cell, top_nodes, options.instance, spec)
        for label in labels:
            place = (folder / f"loop_{name}_{label}").resolve()
            place.mkdir(parents=True, exist_ok=True)
            (place / "cells.spice").write_text(opened.netlist)
            source = deck(pathlib.Path(header).resolve(), place / "cells.spice", fixture, RANGES[label], opened,
                          (start, stop, int(points)))
            try:
                margin, where, low = measure(*simulate(place, source), opened)
            except (LoopError, TableError) as error:
                print(f"loop {name}, {label} range: {error}")
                good = False
                continue
            # a loop named from the wrong side of its break reads near -6 dB here
            print(f"t0_{name}_{label}_db = {20 * numpy.log10(abs(low)):.2f}")
            print(f"pm_{name}_{label}_deg = {margin:.2f}")
            print(f"fc_{name}_{label}_mhz = {where / 1e6:.4g}")
            margins.append(margin)
    if good:
        print(f"pm_min_deg = {min(margins):.2f}")
    return good


def main():
    options = arguments()
    try:
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
        return 0 if run(options, netlist, header, folder) else 1
    except KeyError as error:
        print(f"loops: {error.args[0]} is not set", file=sys.stderr)
    except (LoopError, TableError, OSError) as error:
        print(f"loops: {error}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
