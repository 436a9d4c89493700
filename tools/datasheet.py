"""Datasheet curves and the table of rows, drawn from the folders that signoff runs leave."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402
import wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = re.compile(r"^\*\s+(\S+), extracted by\b")
TRANSIMPEDANCE, OFFSET_BEFORE, OFFSET_AFTER = "transimpedance", "offset_untrimmed", "offset_trimmed"

# size of every picture: 6.4 by 4.0 inches at 100 dpi
SIZE, DPI = (6.4, 4.0), 100


class DataError(Exception):
    pass


# reading

def read_table(path, columns):
    """Rows of numbers from an ngspice wrdata file, exactly `columns` to a row."""
    try:
        rows = wrdata.read_rows(path, (columns,))
    except wrdata.WrdataError as error:
        raise DataError(str(error)) from None
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} rows, too few for a curve")
    table = numpy.array(rows)
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise DataError(f"{path}: the frequency does not rise from row to row")
    return table


def read_ac(path):
    """Frequency (Hz) and the complex transimpedance OUTP - OUTN (ohm) from ac.txt."""
    table = read_table(path, 3)
    response = table[:, 1] + 1j * table[:, 2]
    if numpy.any(response == 0):
        raise DataError(f"{path}: the response is zero somewhere, so it has no phase")
    return table[:, 0], response


def read_noise(path):
    """Frequency (Hz) and the input-referred noise current density (A/sqrt(Hz)) from noise.txt."""
    table = read_table(path, 3)
    if numpy.any(table[:, 1:] < 0):
        raise DataError(f"{path}: a noise density is negative")
    return table[:, 0], table[:, 2]


def read_values(path):
    """Entries of spec/values.csv as dictionaries, the value as a float."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DataError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        entries = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(VALUES_HEADER):
                raise DataError(f"{path}:{number}: {len(fields)} fields where {len(VALUES_HEADER)} are expected")
            entry = dict(zip(VALUES_HEADER, fields))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise DataError(f"{path}:{number}: the value {entry['value']!r} is not a number") from None
            if not math.isfinite(entry["value"]) or not entry["row"] or not entry["where"]:
                raise DataError(f"{path}:{number}: incomplete entry")
            entries.append(entry)
    return entries


def corner_of(where):
    """The corner at the start of a values.csv place ('tt', 'tt sample 3', 'tt vdd=2.625', 'tt, 3sigma of 20 samples')."""
    return re.split(r"[ ,]", where, maxsplit=1)[0]


def condition_of(where):
    """What follows the corner in a place, with the sample number left out."""
    rest = where[len(corner_of(where)):].lstrip(" ,")
    return re.sub(r"^sample \d+$", "", rest)


def read_config(path):
    """Corners, rows and benches of a signoff configuration and the files that it includes."""
    path = Path(path)
    config = {"corners": [], "rows": [], "benches": {}}
    for part in _config_parts(path):
        config["corners"] += [corner["name"] for corner in part.get("corner", [])]
        config["rows"] += part.get("spec", [])
        config["benches"].update({bench["name"]: bench for bench in part.get("bench", [])})
    if not config["corners"] or not config["rows"]:
        raise DataError(f"{path}: no corners or no rows")
    return config


def _config_parts(path, seen=()):
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    if path in seen:
        raise DataError(f"{path}: included twice")
    try:
        part = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{path}: {error}") from None
    included = part.get("include", [])
    # Included files are read first, as signoff lists the locked rows ahead of the project's.
    parts = []
    for name in [included] if isinstance(included, str) else included:
        parts += _config_parts(ROOT / name if not Path(name).is_absolute() else Path(name), seen + (path,))
    return parts + [part]


class Run:
    """One or more run folders of signoff, each holding values.csv and a folder for each bench."""

    def __init__(self, folders):
        self.folders = []
        for folder in map(Path, folders):
            if not (folder / "values.csv").is_file() and (folder / "spec" / "values.csv").is_file():
                folder = folder / "spec"
            self.folders.append(folder)
        self.entries = []
        owner = {}
        for folder in self.folders:
            entries = read_values(folder / "values.csv")
            for row in {entry["row"] for entry in entries}:
                if row in owner:
                    raise DataError(f"row {row} is in both {owner[row]} and {folder}")
                owner[row] = folder
            self.entries += entries

    def run_folder(self, bench, run):
        """The folder of one run of a bench, such as ('ac', 'tt') or ('trim', 'tt_sample_3')."""
        found = [folder / bench / run for folder in self.folders if (folder / bench / run).is_dir()]
        if not found:
            raise DataError(f"no run folder {bench}/{run} in {', '.join(map(str, self.folders))}")
        if len(found) > 1:
            raise DataError(f"run folder {bench}/{run} is in more than one run")
        return found[0]

    def bench_file(self, bench, corner, name):
        return self.run_folder(bench, corner) / name

    def extracted(self, bench):
        """Blocks that any run of a bench simulated from their extraction, from the cells that signoff wrote."""
        blocks = set()
        runs = [folder / bench for folder in self.folders if (folder / bench).is_dir()]
        for cells in sorted(path for run in runs for path in run.glob("*/cells.spice")):
            for line in cells.read_text().splitlines():
                match = EXTRACTED.match(line)
                if match:
                    blocks.add(match[1])
        return sorted(blocks)


# measurements

def group_delay(frequency, response):
    """Group delay (s): minus the derivative of the unwrapped phase over angular frequency."""
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 3:
        raise DataError("group delay needs at least three points of frequency and response")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise DataError("group delay needs a rising frequency")
    phase = numpy.unwrap(numpy.angle(response))
    return -numpy.gradient(phase, 2 * numpy.pi * frequency, edge_order=2)


def eye_settings(config):
    """Start, sent periods, unit interval and seed that the system bench's eye measurement is run with."""
    bench = config["benches"].get("system")
    if bench is None or "post" not in bench:
        raise DataError("the configuration has no system bench with an eye measurement")
    parser = argparse.ArgumentParser(add_help=False, exit_on_error=False)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--sent-periods", type=int, required=True)
    parser.add_argument("--ui", type=float, default=40e-12)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x5A)
    try:
        settings, _ = parser.parse_known_args(shlex.split(bench["post"]))
    except (argparse.ArgumentError, ValueError) as error:
        raise DataError(f"system bench post command: {error}") from None
    return settings


def fold_eye(time, differential, settings, periods=2):
    """Traces of two unit intervals over the measured periods, each sampling instant at 0.5 and 1.5 UI.

    The latency and sampling phase are the ones that tools/eye.py finds, so the picture shows the
    eye that the eye_opening row judges. Returns the time axis (s) of one trace and the traces.
    """
    bits = prbs.prbs7(settings.seed, prbs.PERIOD)
    try:
        figures = eye.measure(time, differential, bits, settings.start, settings.ui, settings.sent_periods, periods)
    except eye.MeasurementError as error:
        raise DataError(str(error)) from None
    unit = settings.ui
    first = settings.sent_periods * prbs.PERIOD - periods * prbs.PERIOD
    begin = settings.start + figures["latency_ps"] * 1e-12 + (first + figures["phase_ui"] - 0.5) * unit
    axis = numpy.linspace(0, 2 * unit, 2 * eye.PHASES + 1)
    starts = begin + 2 * unit * numpy.arange(periods * prbs.PERIOD // 2)
    traces = numpy.interp(starts[:, None] + axis[None, :], time, differential)
    return axis, traces, figures


def worst(values, row):
    """The value that binds a row: the greatest under a max, the least under a min, else the greatest."""
    if not values:
        raise DataError(f"row {row['name']}: no values")
    return min(values) if "min" in row and "max" not in row else max(values)


# rows table

def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    text = ", ".join(parts) if parts else "reported"
    return f"{text} (stretch)" if row.get("stretch") and parts else text


# Benches whose figures are not read off a transistor netlist
JUDGED = {
    "model": "model, fitted on {netlist}",
    "logic": "RTL in Icarus, model fitted on {netlist}",
    "flow": "trim_sar routed by OpenROAD",
}


def rows_table(config, run, corners):
    """The rows of the configuration as a Markdown table, the binding value at each corner."""
    known = {row["name"] for row in config["rows"]}
    unknown = sorted({entry["row"] for entry in run.entries} - known)
    if unknown:
        raise DataError(f"values.csv holds rows that the configuration has not: {', '.join(unknown)}")
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Netlist | Testbench |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in config["rows"]:
        entries = [entry for entry in run.entries if entry["row"] == row["name"]]
        bench = row["figure"].split(".", 1)[0]
        cells = []
        for corner in corners:
            values = [entry["value"] for entry in entries if corner_of(entry["where"]) == corner]
            cells.append(f"{worst(values, row):.4g}" if values else "–")
        if entries:
            labels = sorted({entry["netlist"] for entry in entries})
            blocks = run.extracted(bench)
            netlist = ", ".join(labels) + (f" ({', '.join(blocks)} extracted)" if blocks else "")
            netlist = JUDGED.get(bench, "{netlist}").format(netlist=netlist)
            testbench = ", ".join([bench] + _conditions(entries))
        else:
            netlist, testbench = "not measured", bench
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {netlist} | {testbench} |")
    return "\n".join(lines) + "\n"


ROWS_BEGIN = "<!-- rows: written by make datasheet -->"
ROWS_END = "<!-- end of rows -->"


def place_table(document, table):
    """The document with the text between its rows markers replaced by the table."""
    begin, end = document.find(ROWS_BEGIN), document.find(ROWS_END)
    if begin < 0 or end < 0 or end < begin:
        raise DataError(f"the datasheet needs the lines {ROWS_BEGIN} and {ROWS_END}, in that order")
    return document[:begin + len(ROWS_BEGIN)] + "\n" + table + document[end:]


def _conditions(entries):
    conditions = sorted({condition_of(entry["where"]) for entry in entries} - {""})
    samples = {entry["where"] for entry in entries if re.search(r" sample \d+$", entry["where"])}
    if samples:
        per_corner = len(samples) // len({corner_of(where) for where in samples})
        conditions.append(f"{per_corner} samples")
    return conditions


# pictures

def _figure(title=None):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    if title:
        axes.set_title(title, fontsize=10)
    return figure, axes


def _colours(corners):
    import matplotlib
    palette = matplotlib.colormaps["tab10"]
    return {corner: palette(index % 10) for index, corner in enumerate(corners)}


def _save(figure, path):
    from matplotlib import pyplot
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)


def draw_transimpedance(curves, path, corners, limit=None):
    figure, axes = _figure("Differential transimpedance")
    colours = _colours(corners)
    highest = -math.inf
    for corner in corners:
        frequency, response = curves[corner]
        level = 20 * numpy.log10(numpy.abs(response))
        highest = max(highest, level.max())
        axes.semilogx(frequency / 1e9, level, color=colours[corner], label=corner)
    if limit is not None:
        axes.axhline(limit, color="black", linestyle="--", linewidth=1)
        axes.text(frequency[0] / 1e9 * 1.5, limit, f"limit {limit:g} dBohm at 1 GHz", va="bottom", fontsize=8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Transimpedance (dBohm)")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    # the stop band would take most of the height
    axes.set_ylim(highest - 30, highest + 3)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def draw_group_delay(curves, path, corners, low=1e8, high=40e9):
    figure, axes = _figure("Group delay of OUTP - OUTN")
    colours = _colours(corners)
    for corner in corners:
        frequency, response = curves[corner]
        delay = group_delay(frequency, response)
        shown = (frequency >= low) & (frequency <= high)
        axes.semilogx(frequency[shown] / 1e9, delay[shown] * 1e12, color=colours[corner], label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Group delay (ps)")
    axes.set_xlim(low / 1e9, high / 1e9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def draw_noise(curves, path, corners):
    figure, axes = _figure("Input-referred noise current density")
    colours = _colours(corners)
    for corner in corners:
        frequency, density = curves[corner]
        axes.semilogx(frequency / 1e9, density * 1e12, color=colours[corner], label=corner)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise current (pA/√Hz)")
    axes.set_xlim(frequency[0] / 1e9, frequency[-1] / 1e9)
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, path)


def draw_eye(eyes, path, corners):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    columns = min(3, len(corners))
    rows = math.ceil(len(corners) / columns)
    figure, panels = pyplot.subplots(rows, columns, figsize=SIZE, dpi=DPI, layout="constrained",
                                     sharex=True, sharey=True, squeeze=False)
    figure.suptitle("Eye at 100 uApp, 25 Gb/s PRBS7, last two periods (dotted: sampling phase)", fontsize=10)
    colours = _colours(corners)
    for index, corner in enumerate(corners):
        axes = panels.flat[index]
        axis, traces, figures = eyes[corner]
        axes.plot(axis * 1e12, traces.T * 1e3, color=colours[corner], linewidth=0.5, alpha=0.3)
        for instant in (0.25, 0.75):
            axes.axvline(axis[-1] * instant * 1e12, color="black", linestyle=":", linewidth=0.8)
        axes.set_title(f"{corner}, {figures['eye_pct']:.1f} % open", fontsize=9)
        axes.grid(True, alpha=0.3)
    for axes in panels[-1]:
        axes.set_xlabel("Time (ps)")
    for axes in panels[:, 0]:
        axes.set_ylabel("OUTP - OUTN (mV)")
    for axes in panels.flat[len(corners):]:
        axes.set_visible(False)
    _save(figure, path)


def draw_offset(offsets, path, corners, limit):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, panels = pyplot.subplots(1, 2, figsize=SIZE, dpi=DPI, layout="constrained", sharex=True)
    colours = _colours(corners)
    for axes, row, title in zip(panels, (OFFSET_BEFORE, OFFSET_AFTER), ("Before trim", "After trim")):
        for position, corner in enumerate(corners):
            values = offsets[row][corner]
            spread = numpy.linspace(-0.2, 0.2, len(values)) if len(values) > 1 else numpy.zeros(1)
            axes.plot(position + spread, values, "o", color=colours[corner], markersize=4)
        axes.set_title(title, fontsize=10)
        axes.set_xticks(range(len(corners)), corners, fontsize=8)
        axes.set_xlim(-0.5, len(corners) - 0.5)
        axes.set_ylabel("|OUTP - OUTN| (mV)")
        axes.set_ylim(bottom=0)
        axes.grid(True, axis="y", alpha=0.3)
    if limit is not None:
        panels[1].axhline(limit, color="black", linestyle="--", linewidth=1)
        panels[1].text(-0.4, limit, f"limit {limit:g} mV", ha="left", va="bottom", fontsize=8)
        panels[1].set_ylim(0, limit * 1.15)
    samples = max(len(offsets[OFFSET_AFTER][corner]) for corner in corners)
    figure.suptitle(f"Output offset over mismatch samples ({samples} a corner)", fontsize=10)
    _save(figure, path)


# collection

def collect(config, run, corners):
    """Every curve that the pictures need, read and checked before anything is drawn."""
    transimpedance = {corner: read_ac(run.bench_file("ac", corner, "ac.txt")) for corner in corners}
    noise = {corner: read_noise(run.bench_file("noise", corner, "noise.txt")) for corner in corners}
    for corner, (frequency, response) in transimpedance.items():
        group_delay(frequency, response)

    settings = eye_settings(config)
    eyes = {}
    for corner in corners:
        record = eye.read_record(run.bench_file("system", corner, "eye.txt"))
        eyes[corner] = fold_eye(record[:, 0], record[:, 1], settings)

    offsets = {OFFSET_BEFORE: {}, OFFSET_AFTER: {}}
    for row in offsets:
        for corner in corners:
            values = [entry["value"] for entry in run.entries
                      if entry["row"] == row and re.fullmatch(rf"{re.escape(corner)} sample \d+", entry["where"])]
            if not values:
                raise DataError(f"values.csv has no sample of {row} at {corner}")
            offsets[row][corner] = values
    limits = {row["name"]: row.get("min", row.get("max")) for row in config["rows"]}
    return {"transimpedance": transimpedance, "noise": noise, "eyes": eyes, "offsets": offsets,
            "transimpedance_limit": limits.get(TRANSIMPEDANCE), "offset_limit": limits.get(OFFSET_AFTER)}


def draw(curves, folder, corners):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = {
        "transimpedance.png": lambda path: draw_transimpedance(curves["transimpedance"], path, corners,
                                                               curves["transimpedance_limit"]),
        "group-delay.png": lambda path: draw_group_delay(curves["transimpedance"], path, corners),
        "input-noise.png": lambda path: draw_noise(curves["noise"], path, corners),
        "eye.png": lambda path: draw_eye(curves["eyes"], path, corners),
        "offset-trim.png": lambda path: draw_offset(curves["offsets"], path, corners, curves["offset_limit"]),
    }
    for name, action in names.items():
        action(folder / name)
    return [folder / name for name in names]


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves and write its table of rows.")
    parser.add_argument("runs", nargs="+", help="run folders of signoff (build/signoff/NAME/spec)")
    parser.add_argument("--config", default=str(ROOT / "signoff/tia.toml"))
    parser.add_argument("--figures", required=True, help="folder for the pictures")
    parser.add_argument("--table", required=True, help="Markdown file for the table of rows")
    parser.add_argument("--datasheet", help="Markdown file whose table between the rows markers is replaced")
    parser.add_argument("--corners", help="corners to draw and tabulate, with commas (default: every corner)")
    args = parser.parse_args(argv)
    try:
        config = read_config(args.config)
        corners = args.corners.split(",") if args.corners else config["corners"]
        strange = [corner for corner in corners if corner not in config["corners"]]
        if strange:
            raise DataError(f"no such corner: {', '.join(strange)}")
        run = Run(args.runs)
        table = rows_table(config, run, corners)
        curves = collect(config, run, corners)
        datasheet = place_table(Path(args.datasheet).read_text(), table) if args.datasheet else None
    except OSError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    except (DataError, eye.MeasurementError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    sources = ", ".join(_shown(folder) for folder in run.folders)
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    Path(args.table).write_text(f"<!-- Written by tools/datasheet.py from {sources}. -->\n\n" + table)
    for path in draw(curves, args.figures, corners):
        print(f"datasheet: wrote {path}")
    print(f"datasheet: wrote {args.table}")
    if datasheet is not None:
        Path(args.datasheet).write_text(datasheet)
        print(f"datasheet: wrote the table of {args.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
