"""Write the table of doc/dc_levels.rst from a signoff run's levels and stress testbenches."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ["ss_cold", "ss_hot", "tt", "ff_cold", "ff_hot"]
SUPPLIES = ("2.625", "2.375")
BEGIN = ".. dc-levels: written by make dc-levels"
END = ".. end of dc-levels"

# row title, figure, where it is read: the levels run, the stress run at one supply, or the worst of both
ROWS = [
    ("Supply VCC", "supply_v", "levels"),
    ("IN", "in_v", "levels"),
    ("T", "t_v", "levels"),
    ("Headroom VCC - T", "headroom_v", "levels"),
    ("Tap drop T - tap (window 0.45 to 0.75)", "tap_drop_v", "levels"),
    ("Q6 collector", "q6_collector_v", "levels"),
    ("Converter emitters", "converter_emitter_v", "levels"),
    ("Converter collector (CP)", "converter_collector_v", "levels"),
    ("Buffer pair bases", "buffer_base_v", "levels"),
    ("Buffer pair collectors", "buffer_collector_v", "levels"),
    ("Outputs", "output_v", "levels"),
    ("Current from VCC (mA)", "supply_ma", "levels"),
    ("Largest Vce at 2.625 V, three codes", "vce_max_v", "2.625"),
    ("Largest Vce at 2.375 V, three codes", "vce_max_v", "2.375"),
    ("Largest forward Vbc, both supplies", "vbc_max_v", "both"),
    ("Largest sg13_lv terminal voltage, both supplies", "lv_max_v", "both"),
]

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class LevelsError(Exception):
    pass


def printed(log):
    """Every value that a run log prints as 'name = number', a list a name."""
    path = Path(log)
    if not path.is_file():
        raise LevelsError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                number = float(match[2])
            except ValueError:
                raise LevelsError(f"{path}: {match[1]} is {match[2]!r}, not a number") from None
            if not math.isfinite(number):
                raise LevelsError(f"{path}: {match[1]} is {match[2]}")
            values.setdefault(match[1], []).append(number)
    return values


def figure(values, name, log):
    if name not in values:
        raise LevelsError(f"{log}: no {name}")
    return values[name]


def column(spec, corner):
    """The table's cells at one corner, in the order of ROWS."""
    logs = {"levels": spec / "levels" / corner / "run.log"}
    logs.update({supply: spec / "stress" / f"{corner}_vdd_{supply}" / "run.log" for supply in SUPPLIES})
    runs = {key: printed(log) for key, log in logs.items()}
    cells = []
    for _, name, where in ROWS:
        if where == "levels":
            found = figure(runs["levels"], name, logs["levels"])
            if len(set(found)) != 1:
                raise LevelsError(f"{logs['levels']}: {name} printed with different values")
            value = found[0]
        else:
            supplies = SUPPLIES if where == "both" else (where,)
            # The stress testbench prints its extremes after each code and then the worst of all.
            value = max(max(figure(runs[supply], name, logs[supply])) for supply in supplies)
        cells.append(f"{value:.1f}" if name == "supply_ma" else f"{value:.3f}")
    return cells


def table(spec):
    spec = Path(spec)
    columns = [column(spec, corner) for corner in CORNERS]
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 13 13 13 13 13", "",
             "   * - Node"] + [f"     - {corner}" for corner in CORNERS]
    for index, (title, _, _) in enumerate(ROWS):
        lines.append(f"   * - {title}")
        lines += [f"     - {cells[index]}" for cells in columns]
    return "\n".join(lines) + "\n"


def place(document, text):
    begin, end = document.find(BEGIN), document.find(END)
    if begin < 0 or end < begin:
        raise LevelsError(f"the document needs the lines {BEGIN} and {END}, in that order")
    return document[:begin + len(BEGIN)] + "\n\n" + text + "\n" + document[end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the DC level table from a signoff run.")
    parser.add_argument("spec", help="the run's spec folder (build/signoff/tia/spec)")
    parser.add_argument("--document", required=True, help="reStructuredText file whose table is replaced")
    args = parser.parse_args(argv)
    try:
        document = Path(args.document).read_text()
        written = place(document, table(args.spec))
    except (OSError, LevelsError) as error:
        print(f"dc_levels: error: {error}", file=sys.stderr)
        return 1
    Path(args.document).write_text(written)
    print(f"dc_levels: wrote the table of {args.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
