"""Extracted netlist with its parallel devices merged, for simulation.

Magic gives every HBT of an array and every finger of a MOS as its own device. Devices in parallel with the same
model and size are one device with m (HBTs) or with their widths, fingers, areas and perimeters added (MOS), and
parasitic capacitors between the same two nets are one capacitor. A coupling capacitor under 1 fF goes to ground at
both of its nets: hundreds of them join the bias nets into a dense matrix that doubles the cost of a transient, for
about 3% of the wiring capacitance. Every net and all of its capacitance are kept.
"""
import argparse
import collections
import re
import sys

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
HBT = ("npn13g2",)
MOS_SUMS = ("w", "ng", "as", "ad", "ps", "pd")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    found = NUMBER.fullmatch(text.strip())
    if found is None:
        raise NetlistError(f"not a number: {text!r}")
    number, suffix = found.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def split_device(line):
    """Name, nodes, model and parameters of an instance line."""
    words = line.split()
    positional = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if len(positional) < 3:
        raise NetlistError(f"instance line too short: {line}")
    return positional[0], positional[1:-1], positional[-1], {key.lower(): text for key, text in parameters.items()}


def merge_mos(group):
    """One MOS for fingers in parallel; a finger listed with drain and source swapped swaps its areas."""
    name, nodes, model, first = group[0]
    drain, gate, source, bulk = nodes
    sums = dict.fromkeys(MOS_SUMS, 0.0)
    for _, (d, _, s, _), _, parameters in group:
        swapped = (d, s) != (drain, source)
        for key in MOS_SUMS:
            taken = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(key, key) if swapped else key
            sums[key] += value(parameters.get(taken, "1" if key == "ng" else "0"))
    kept = {key: text for key, text in first.items() if key not in MOS_SUMS and key != "m"}
    written = " ".join(f"{key}={sums[key]:.6g}" for key in MOS_SUMS)
    rest = " ".join(f"{key}={text}" for key, text in kept.items())
    return f"{name} {drain} {gate} {source} {bulk} {model} {written} {rest}".rstrip()


def merge(text, ground="gnd", below=1e-15):
    """The netlist with parallel HBTs, MOS fingers and capacitors merged, and the counts before and after."""
    out, groups, capacitors, counts = [], collections.OrderedDict(), collections.OrderedDict(), collections.Counter()
    cell = None
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            cell = words[1].lower() if words[0].lower() == ".subckt" else None
        if not words or line.startswith("*") or words[0].startswith("."):
            out.append(("line", line))
            continue
        kind = words[0][0].lower()
        if kind == "c" and len(words) == 4:
            pair = (cell, *sorted(word.lower() for word in words[1:3]))
            if pair not in capacitors:
                out.append(("capacitor", pair))
                capacitors[pair] = [words[0], words[1], words[2], 0.0]
            capacitors[pair][3] += value(words[3])
            counts["capacitors"] += 1
            continue
        if kind != "x":
            out.append(("line", line))
            continue
        name, nodes, model, parameters = split_device(line)
        lowered = model.lower()
        if lowered in HBT:
            if len(nodes) != 4:
                raise NetlistError(f"an npn13G2 has four nodes: {line}")
            key = (cell, lowered, tuple(node.lower() for node in nodes),
                   tuple(sorted((k, v) for k, v in parameters.items() if k != "m")))
        elif lowered in MOS:
            if len(nodes) != 4:
                raise NetlistError(f"a MOS has four nodes: {line}")
            drain, gate, source, bulk = (node.lower() for node in nodes)
            key = (cell, lowered, frozenset((drain, source)), gate, bulk,
                   tuple(sorted((k, v) for k, v in parameters.items() if k not in MOS_SUMS and k != "m")))
        else:
            out.append(("line", line))
            continue
        counts["devices"] += 1
        if key not in groups:
            groups[key] = []
            out.append(("group", key))
        groups[key].append((name, nodes, model, parameters))

    # small coupling capacitors to ground, at the end of their cell
    grounded = collections.defaultdict(float)
    for pair, (name, plus, minus, farads) in capacitors.items():
        if ground not in (plus.lower(), minus.lower()) and farads < below:
            grounded[(pair[0], plus)] += farads
            grounded[(pair[0], minus)] += farads
            counts["capacitors grounded"] += 1

    lines, cell = [], None
    for kind, item in out:
        if kind == "line":
            words = item.split()
            if words and words[0].lower() == ".subckt":
                cell = words[1].lower()
            if words and words[0].lower() == ".ends":
                lines += [f"Cground_{net} {net} {ground} {farads:.6g}" for (owner, net), farads in grounded.items()
                          if owner == cell]
            lines.append(item)
        elif kind == "capacitor":
            name, plus, minus, farads = capacitors[item]
            if ground in (plus.lower(), minus.lower()) or farads >= below:
                lines.append(f"{name} {plus} {minus} {farads:.6g}")
        else:
            group = groups[item]
            name, nodes, model, parameters = group[0]
            if item[1] in HBT:
                multiplier = sum(value(parameters.get("m", "1")) for _, _, _, parameters in group)
                kept = " ".join(f"{key}={text}" for key, text in parameters.items() if key != "m")
                lines.append(f"{name} {' '.join(nodes)} {model} {kept} m={multiplier:g}".replace("  ", " "))
            else:
                lines.append(merge_mos(group))
    counts["devices merged"] = len(groups)
    counts["capacitors merged"] = len(capacitors)
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", help="Magic's extracted netlist")
    parser.add_argument("target", help="the merged netlist")
    options = parser.parse_args(argv)
    with open(options.source) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        raise NetlistError(f"{options.source} holds no subcircuit")
    merged, counts = merge(text)
    with open(options.target, "w") as handle:
        handle.write(f"* {options.target}: written by python -m rfmeas.extracted from {options.source}\n" + merged)
    print(f"{options.source}: {counts['devices']} devices into {counts['devices merged']}, "
          f"{counts['capacitors']} capacitors into {counts['capacitors merged']}, "
          f"{counts['capacitors grounded']} of them grounded")
    return 0


if __name__ == "__main__":
    sys.exit(main())
