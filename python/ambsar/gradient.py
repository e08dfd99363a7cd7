"""A threshold gradient on a drawn block: its subckt again, each MOS device's gate behind a DC source of
dvt = gx * x + gy * y, x and y its drawn centre about the centre of the devices' span.

    python3 -m ambsar.gradient NETLIST POSITIONS --gx V_PER_UM --gy V_PER_UM [--cell ambsar_dac] -o OUT

POSITIONS has a line NAME X_UM Y_UM for each MOS device, NAME its instance path (xdc3, or xo7_1.xa for a half of
a unit). An NMOS sees its gate net minus dvt and a PMOS its gate net plus dvt, so a positive dvt raises |Vt| of
both. Units that the netlist defines are written out inline, a device a line, their inner nodes and devices
named by their path (xo7_1.m, xo7_1.xa); the source of a device is vdvt.PATH and its gate node gdvt.PATH.
"""
import argparse
import math
import re
import sys

_MOS = re.compile(r"[np]fet", re.IGNORECASE)
_PARAM = re.compile(r"^[A-Za-z_]\w*=")


class GradientError(ValueError):
    pass


class Subckt:
    def __init__(self, name, ports):
        self.name, self.ports, self.lines = name, ports, []


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise GradientError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def read_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise GradientError(f"nested .subckt in {current.name}")
            if len(words) < 2 or any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise GradientError(f"subckt parameters are not supported: {line!r}")
            current = Subckt(words[1].lower(), words[2:])
            if current.name in subckts:
                raise GradientError(f"subckt {current.name} defined twice")
            subckts[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise GradientError(".ends with no .subckt")
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise GradientError(f"subckt {current.name} has no .ends")
    return subckts


def split_device(line):
    """(name, nodes, model, parameters) of an X or M line."""
    words = line.split()
    first = next((k for k, word in enumerate(words) if _PARAM.match(word)), len(words))
    if first < 3:
        raise GradientError(f"a device with no nodes: {line!r}")
    return words[0], words[1:first - 1], words[first - 1], words[first:]


def polarity(model):
    """n or p from a MOS model's name, None for any other device."""
    match = _MOS.search(model)
    return match.group(0)[0].lower() if match else None


def flatten(subckts, name, path="", nodes=None, out=None):
    """The subckt's lines with every unit the netlist defines written inline. Each entry is (path, kind, words):
    kind "mos" (words: name, d, g, s, b, model, parameters...) or "other" (the line as written)."""
    cell = subckts[name]
    nodes = nodes or {}
    out = [] if out is None else out

    def node(word):
        key = word.lower()
        if key in nodes:
            return nodes[key]
        if not path or key in ("0", "gnd"):
            return word
        return f"{path}.{word}"

    for line in cell.lines:
        letter = line[0].lower()
        if letter == ".":
            raise GradientError(f"{line.split()[0]} inside subckt {name} is not supported")
        if letter not in "xm":
            if path:
                raise GradientError(f"only X and M devices can be written inline: {line!r} in {name}")
            out.append((line.split()[0], "other", line))
            continue
        device, terminals, model, parameters = split_device(line)
        inner = f"{path}.{device}" if path else device
        if letter == "x" and model.lower() in subckts:
            unit = subckts[model.lower()]
            if parameters:
                raise GradientError(f"parameters on a unit are not supported: {line!r}")
            if len(terminals) != len(unit.ports):
                raise GradientError(f"{inner}: {len(terminals)} nodes for the {len(unit.ports)} ports of {model}")
            mapping = {port.lower(): node(word) for port, word in zip(unit.ports, terminals)}
            flatten(subckts, unit.name, inner, mapping, out)
            continue
        # a device written inline keeps its letter, so an m device of a unit becomes m.PATH
        written = inner if inner[0].lower() == letter else f"{letter}.{inner}"
        words = [written] + [node(word) for word in terminals] + [model] + parameters
        if polarity(model) is None:
            out.append((inner, "other", " ".join(words) if path else line))
            continue
        if len(terminals) != 4:
            raise GradientError(f"{inner}: a MOS device needs four nodes: {line!r}")
        out.append((inner, "mos", words))
    return out


def read_positions(text, source="positions"):
    """{name: (x, y)} in um, names in lower case; a garbled or repeated line, or no line at all, fails."""
    positions = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise GradientError(f"{source}:{number}: expected NAME X_UM Y_UM, got {line.strip()!r}")
        try:
            x, y = float(words[1]), float(words[2])
        except ValueError:
            raise GradientError(f"{source}:{number}: not a position: {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise GradientError(f"{source}:{number}: not a finite position: {line.strip()!r}")
        name = words[0].lower()
        if name in positions:
            raise GradientError(f"{source}:{number}: {words[0]} is listed twice")
        positions[name] = (x, y)
    if not positions:
        raise GradientError(f"{source}: no positions")
    return positions


def centre(positions):
    """The centre of the span of the listed devices' centres."""
    xs = [x for x, _ in positions.values()]
    ys = [y for _, y in positions.values()]
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def offsets(devices, positions, gx, gy):
    """dvt of each MOS device (V); a device without a position, or a position without a device, fails."""
    names = {path.lower() for path, kind, _ in devices if kind == "mos"}
    missing = sorted(path for path, kind, _ in devices if kind == "mos" and path.lower() not in positions)
    if missing:
        raise GradientError(f"no position for {len(missing)} MOS devices: {', '.join(missing[:8])}")
    extra = sorted(name for name in positions if name not in names)
    if extra:
        raise GradientError(f"positions of devices the netlist lacks: {', '.join(extra[:8])}")
    cx, cy = centre(positions)
    return {path: gx * (positions[path.lower()][0] - cx) + gy * (positions[path.lower()][1] - cy)
            for path, kind, _ in devices if kind == "mos"}


def gradient_netlist(netlist, positions, gx, gy, cell="ambsar_dac"):
    """The cell's subckt, flattened, each MOS gate behind its threshold offset (gx, gy in V/um)."""
    subckts = read_subckts(netlist)
    if cell.lower() not in subckts:
        raise GradientError(f"no subckt {cell} in the netlist")
    top = subckts[cell.lower()]
    devices = flatten(subckts, top.name)
    dvt = offsets(devices, positions, gx, gy)
    taken = {word.lower() for _, kind, item in devices for word in (item.split() if kind == "other" else item)}
    lines = [f".subckt {top.name} {' '.join(top.ports)}"]
    for path, kind, item in devices:
        if kind == "other":
            lines.append(item)
            continue
        name, drain, gate, source, bulk, model, *parameters = item
        source_name, gate_node = f"vdvt.{path}", f"gdvt.{path}"
        if source_name.lower() in taken or gate_node.lower() in taken:
            raise GradientError(f"{path}: the names {source_name} or {gate_node} are taken")
        # the gate node sits dvt below the gate net for an nmos, above it for a pmos
        value = dvt[path] if polarity(model) == "n" else -dvt[path]
        lines.append(f"{source_name} {gate} {gate_node} dc {value:.6e}")
        lines.append(" ".join([name, drain, gate_node, source, bulk, model] + parameters))
    lines.append(f".ends {top.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ambsar.gradient", description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("positions")
    parser.add_argument("--gx", type=float, required=True, help="V/um along x")
    parser.add_argument("--gy", type=float, required=True, help="V/um along y")
    parser.add_argument("--cell", default="ambsar_dac")
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        with open(args.positions) as handle:
            positions = read_positions(handle.read(), args.positions)
        text = gradient_netlist(netlist, positions, args.gx, args.gy, args.cell)
    except (OSError, GradientError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
