"""Write ngspice control blocks that watch every npn13G2 and sg13_lv device of the IP.

The stress and ramp benches include them after their analyses: the largest Vce, forward Vbc and
sg13_lv terminal voltage over the last plot, each npn's collector current at the operating point, and
the largest current of each kit resistor over its process limit.
"""

import argparse
import os
import re
import sys
from pathlib import Path

NPN = {"npn13g2": ("c", "b", "e")}
LV = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rsil"}

# Current limits of the SG13G2 process specification: rppd 1.2 mA per um of width (11 years at
# 105 C), rsil 0.3 mA a contact. An rsil head holds as many 0.16 um contacts at 0.18 um spacing,
# 0.07 um inside the poly, as the kit's PCell places across its width.
RPPD_AMPS_PER_UM = 1.2e-3
RSIL_AMPS_PER_CONTACT = 0.3e-3
CONTACT, CONTACT_SPACE, CONTACT_INSIDE = 0.16, 0.18, 0.07
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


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
                settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                current[1].append((words[0], plain[:-1], plain[-1].lower(), settings))
    return found


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def resistor_limit(cell, settings, path):
    """The largest current that the process allows in one kit resistor, in amperes."""
    if spice_number(settings.get("m", "1")) != 1:
        raise ValueError(f"{path}: a resistor with m is not supported")
    if "w" not in settings:
        raise ValueError(f"{path}: no width")
    width_um = spice_number(settings["w"]) * 1e6
    if cell == "rppd":
        return RPPD_AMPS_PER_UM * width_um
    contacts = int((width_um - 2 * CONTACT_INSIDE + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-9)
    return RSIL_AMPS_PER_CONTACT * max(contacts, 1)


def flatten(cells, cell, prefix, nets):
    """Yield (kind, path, {terminal: node}) for every watched device below cell."""
    ports, instances = cells[cell]
    for name, nodes, child, settings in instances:
        mapped = [node if node == "0" else nets.get(node, f"{prefix}.{node}") for node in nodes]
        path = f"{prefix}.{name}"
        if child in NPN:
            yield "npn", path, dict(zip(("c", "b", "e"), mapped))
        elif child in LV:
            yield "lv", path, dict(zip(("d", "g", "s", "b"), mapped))
        elif child in RESISTORS:
            yield "res", path, {"a": mapped[0], "b": mapped[1], "limit": resistor_limit(child, settings, path)}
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
        elif kind == "lv":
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


def resistor_block(devices):
    """Largest current over its limit of every resistor, over the last plot; r_dc is the device's own."""
    lines = [".control", "let res_ratio_max = -1"]
    for kind, path, nodes in devices:
        if kind != "res" or nodes["a"] == nodes["b"]:
            continue
        lines += [f"let probe = vecmax(abs({voltage(nodes['a'])} - {voltage(nodes['b'])}))"
                  f" / @n.{path.lower()}.nr1[r_dc] / {nodes['limit']:.6g}",
                  "if probe > res_ratio_max", "let res_ratio_max = probe", f"echo res_worst: {path}", "end"]
    if len(lines) == 2:
        raise ValueError("no kit resistor found")
    lines += ["print res_ratio_max", ".endc"]
    return "\n".join(lines) + "\n"


def generated_note(generator, inputs):
    """First line of a generated deck: its generator and the netlists that it read."""
    kit = os.environ.get("PDK_ROOT", "/nonexistent")
    names = " ".join(str(name).replace(kit, "$PDK_ROOT").removeprefix(str(Path.cwd()) + "/") for name in inputs)
    return f"* Generated by {generator} from {names}; do not edit.\n"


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
    parser.add_argument("--resistors", help="output: largest resistor current over its limit, over the last plot")
    args = parser.parse_args(argv)
    try:
        devices = dut_devices(args)
        resistors = resistor_block(devices) if args.resistors else None
    except ValueError as error:
        print(f"probes: error: {error}", file=sys.stderr)
        return 1
    stress, currents = control_blocks(devices)
    note = generated_note("tools/probes.py", args.cells)
    Path(args.stress).write_text(note + stress)
    Path(args.currents).write_text(note + currents)
    if resistors is not None:
        Path(args.resistors).write_text(note + resistors)
    return 0

if __name__ == "__main__":
    sys.exit(main())
