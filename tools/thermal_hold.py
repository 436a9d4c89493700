"""Write capacitors that hold the thermal node of every npn13G2 of the IP in small-signal analyses.

ngspice's AC analysis of the kit's self-heating network turns its low-frequency feedback around:
one npn13G2 with a 100 ohm load gives a gain of 1.32 at 10 kHz in AC against 2.69 from the DC slope
and 2.74 in a 1 MHz transient. A capacitor of 1 F from each thermal node to ground holds the device
temperature at its operating point in AC, and is open at DC and in the operating point.
"""

import argparse
import sys
from pathlib import Path

from probes import dut_arguments, dut_devices, generated_note, label


def hold_lines(devices):
    lines = []
    for kind, path, _ in devices:
        if kind == "npn":
            lines.append(f"chold_{label(path)} {path}.t 0 1")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the thermal-node hold capacitors of every npn13G2.")
    dut_arguments(parser)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        lines = hold_lines(dut_devices(args))
    except ValueError as error:
        print(f"thermal_hold: error: {error}", file=sys.stderr)
        return 1
    note = generated_note("tools/thermal_hold.py", args.cells)
    Path(args.output).write_text(note + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
