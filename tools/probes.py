"""Write ngspice control blocks that watch every npn13G2 and sg13_lv device of the IP.

The stress and ramp benches include them after their analyses: the largest Vce, forward Vbc and
sg13_lv terminal voltage over the last plot, and each npn's collector current at the operating point.
"""

import argparse
import re
import sys
from pathlib import Path

NPN = {"npn13g2": ("c", "b", "e")}
LV = {"sg13_lv_nmos", "sg13_lv_pmos"}


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$|;).*", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """{name: (ports, [(instance, nodes, cell)])} from SPICE files."""
    found, current = {}, None
    for path in paths:
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                # the first definition wins, so an extracted netlist listed first stands for the cell
                ports = [word for word in words[2:] if "=" not in word]
                name = words[1].lower()
                current = None if name in found else found.setdefault(name, (ports, []))
            elif head == ".ends":
                current = None
            elif current is not None and head.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                current[1].append((words[0], plain[:-1], plain[-1].lower()))
    return found


def flatten(cells, cell, prefix, nets):
    """Yield (kind, path, {terminal: node}) for every watched device below cell."""
    ports, instances = cells[cell]
    for name, nodes, child in instances:
        mapped = [node if node == "0" else nets.get(node, f"{prefix}.{node}") for node in nodes]
        path = f"{prefix}.{name}"
        if child in NPN:
            yield "npn", path, dict(zip(("c", "b", "e"), mapped))
        elif child in LV:
            yield "lv", path, dict(zip(("d", "g", "s", "b"), mapped))
        elif child in cells:
            child_ports = cells[child][0]
            if len(child_ports) != len(mapped):
                raise ValueError(f"{path}: {len(mapped)} nodes for the {len(child_ports)} ports of {child}")
            yield from flatten(cells, child, path, dict(zip(child_ports, mapped)))


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def label(path):
    return re.sub(r"\W", "_", path.removeprefix("xdut.").lower())


def control_blocks(devices):
    stress = [".control", "let vce_max_v = -1", "let vbc_max_v = -9", "let lv_max_v = -1"]
    currents = [".control"]
    for kind, path, nodes in devices:
        if kind == "npn":
            stress += [f"let probe = vecmax({voltage(nodes['c'])} - {voltage(nodes['e'])})",
                       f"if probe > vce_max_v", "let vce_max_v = probe", f"echo vce_worst: {path}", "end",
                       f"let probe = vecmax({voltage(nodes['b'])} - {voltage(nodes['c'])})",
                       f"if probe > vbc_max_v", "let vbc_max_v = probe", f"echo vbc_worst: {path}", "end"]
            currents.append(f"let ic_{label(path)} = @q.{path}.qnpn13g2[ic]")
            currents.append(f"print ic_{label(path)}")
        else:
            terminals = list(nodes.values())
            for first in range(4):
                for second in range(first + 1, 4):
                    if terminals[first] == terminals[second]:
                        continue
                    stress += [f"let probe = vecmax(abs({voltage(terminals[first])} - {voltage(terminals[second])}))",
                               "if probe > lv_max_v", "let lv_max_v = probe", f"echo lv_worst: {path}", "end"]
    stress += ["print vce_max_v vbc_max_v lv_max_v", ".endc"]
    currents.append(".endc")
    return "\n".join(stress) + "\n", "\n".join(currents) + "\n"


def dut_arguments(parser):
    parser.add_argument("--cells", nargs="+", required=True, help="SPICE files with every subcircuit below the top")
    parser.add_argument("--top", default="tia")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--nodes", required=True, help="the bench's nodes on the top's ports, in order")


def dut_devices(args):
    """Every watched device below the bench's instance of the top; ValueError on a bad netlist."""
    try:
        cells = subcircuits(args.cells)
    except OSError as error:
        raise ValueError(error)
    if args.top not in cells:
        raise ValueError(f"no subcircuit {args.top}")
    ports, nodes = cells[args.top][0], args.nodes.split()
    if len(ports) != len(nodes):
        raise ValueError(f"{len(nodes)} nodes for the {len(ports)} ports of {args.top}")
    devices = list(flatten(cells, args.top, args.instance, dict(zip(ports, nodes))))
    if not any(kind == "npn" for kind, _, _ in devices):
        raise ValueError("no npn13G2 found")
    return devices


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the stress benches' probe blocks.")
    dut_arguments(parser)
    parser.add_argument("--stress", required=True, help="output: extremes over the last plot")
    parser.add_argument("--currents", required=True, help="output: collector currents at the operating point")
    args = parser.parse_args(argv)
    try:
        devices = dut_devices(args)
    except ValueError as error:
        print(f"probes: error: {error}", file=sys.stderr)
        return 1
    stress, currents = control_blocks(devices)
    note = "* Generated by tools/probes.py from cells/*.spice; do not edit.\n"
    Path(args.stress).write_text(note + stress)
    Path(args.currents).write_text(note + currents)
    return 0

if __name__ == "__main__":
    sys.exit(main())
