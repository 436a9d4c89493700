"""The largest contributors to the output noise, from the integrated noise that the noise bench prints."""

import argparse
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^onoise_total_(.+?)\s*=\s*(\S+)\s*$")


def contributors(text):
    """{instance path: integrated output noise in V rms}, each device's parts summed in power."""
    values = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                raise ValueError(f"unreadable noise value: {line.strip()}") from None
    totals = [name for name in values
              if not any(name.startswith(other) and name[len(other)] in "_ " for other in values if other != name)]
    found = {}
    for name in totals:
        if not math.isfinite(values[name]):
            raise ValueError(f"noise of {name} is not a number")
        path = name.split(".", 1)[-1]
        instance = path.rsplit(".", 1)[0] if "." in path else path
        found[instance] = found.get(instance, 0.0) + values[name] ** 2
    return {instance: power ** 0.5 for instance, power in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the largest output noise contributors.")
    parser.add_argument("log")
    parser.add_argument("--top", type=int, default=8)
    args = parser.parse_args(argv)
    path = Path(args.log)
    try:
        if not path.is_file():
            raise ValueError(f"{path}: no such file")
        found = contributors(path.read_text())
        total = sum(value ** 2 for value in found.values())
        if not found or total <= 0:
            raise ValueError(f"{path}: no integrated noise contributions")
    except ValueError as error:
        print(f"noise_report: error: {error}", file=sys.stderr)
        return 1
    for instance, value in sorted(found.items(), key=lambda item: -item[1])[:args.top]:
        print(f"contributor {instance}: {value * 1e6:.1f} uV rms, {100 * value ** 2 / total:.1f} % of the output noise power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
