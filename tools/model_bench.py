"""Model bench: fit the real-number model from the chain's block responses, then compare bandwidths."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# photodiode and bond-wire elements of the fixture, as the model names them
PHOTODIODE = {"cj": "pd_cj", "rs": "pd_rs", "cp": "pd_cp", "cin": "pd_cin", "lb": "pd_lb"}

# stage fits span the band that sets the bandwidth
FIT_LOW_HZ = 1e9
FIT_HIGH_HZ = 40e9

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ModelError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def photodiode(fixture):
    """Cj, Rs, Cp, Cin and Lb from the fixture's element lines."""
    found = {}
    for line in Path(fixture).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in PHOTODIODE:
            found[PHOTODIODE[words[0].lower()]] = spice_number(words[3])
    missing = sorted(set(PHOTODIODE.values()) - set(found))
    if missing:
        raise ModelError(f"{fixture}: no {', '.join(missing)}")
    return found


def read_wrdata(path, vectors, complex_values):
    """Scale and vectors of an ngspice wrdata file, as an array of rows."""
    width = 3 if complex_values else 2
    try:
        table = wrdata.read_rows(path, (width * vectors,))
    except wrdata.WrdataError as error:
        raise ModelError(str(error)) from None
    rows = []
    for number, values in enumerate(table, 1):
        scale = values[0]
        row = [scale]
        for k in range(vectors):
            if values[width * k] != scale:
                raise ModelError(f"{path}: row {number}: scales differ")
            if complex_values:
                row.append(complex(values[width * k + 1], values[width * k + 2]))
            else:
                row.append(values[width * k + 1])
        rows.append(row)
    if len(rows) < 2:
        raise ModelError(f"{path}: too few rows")
    return numpy.array(rows, dtype=complex if complex_values else float)


def fit_rational(frequency, response, zeros, poles, iterations=20):
    """Numerator and denominator in ascending powers of s, denominator[0] = 1.

    Sanathanan-Koerner iteration of the linearised least-squares fit N(s) - H(s)(D(s) - 1) = H(s),
    with s scaled to the band so that the columns are of one size.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if len(frequency) < zeros + poles + 2:
        raise ModelError("too few points to fit")
    scale = 2 * math.pi * float(numpy.max(frequency))
    s = 2j * math.pi * frequency / scale
    weight = numpy.ones(len(s))
    for _ in range(iterations):
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = numpy.array(columns).T * weight[:, None]
        target = response * weight
        stacked = numpy.vstack([matrix.real, matrix.imag])
        solution = numpy.linalg.lstsq(stacked, numpy.concatenate([target.real, target.imag]), rcond=None)[0]
        numerator = solution[: zeros + 1]
        denominator = numpy.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1.0 / numpy.abs(numpy.polyval(denominator[::-1], s))
    numerator = numerator / scale ** numpy.arange(zeros + 1)
    denominator = denominator / scale ** numpy.arange(poles + 1)
    return numerator, denominator


def first_fall(frequency, magnitude, reference_hz=1e9, drop_db=3.0):
    """Magnitude at the reference and the first frequency above it where it falls drop_db below."""
    frequency = numpy.asarray(frequency, dtype=float)
    level = 20 * numpy.log10(numpy.asarray(magnitude, dtype=float))
    if frequency[0] > reference_hz or frequency[-1] < reference_hz or numpy.any(numpy.diff(frequency) <= 0):
        raise ModelError("frequencies must rise through the reference")
    reference_db = float(numpy.interp(math.log10(reference_hz), numpy.log10(frequency), level))
    target = reference_db - drop_db
    for k in range(1, len(frequency)):
        if frequency[k] <= reference_hz:
            continue
        if level[k - 1] >= target > level[k]:
            share = (level[k - 1] - target) / (level[k - 1] - level[k])
            return reference_db, frequency[k - 1] + share * (frequency[k] - frequency[k - 1])
    raise ModelError(f"no fall of {drop_db} dB above {reference_hz:g} Hz")


def current_transfer(frequency, rin, pd):
    """A_it = I_in / I_d of equation (1) of the InP reference, with Z_in taken as R_in."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    cj, rs, cp, cin, lb = (pd[name] for name in ("pd_cj", "pd_rs", "pd_cp", "pd_cin", "pd_lb"))
    a = rin * (cj + cp + cin) + rs * cj
    b = lb * (cj + cp) + rs * cj * rin * (cin + cp)
    c = lb * (cin * rin * (cp + cj) + cp * cj * rs)
    d = lb * cp * rs * cj * rin * cin
    return 1 / (1 + a * s + b * s ** 2 + c * s ** 3 + d * s ** 4)


def input_resistance(frequency, transfer, pd):
    """R_in for which equation (1) comes closest, in least squares, to the simulated I_in / I_d.

    The stage's input impedance is far from constant (about 19 ohm at 1 GHz and 50 ohm near
    20 GHz at tt), so its value at one frequency would set the peaking wrongly.
    """
    candidates = numpy.geomspace(1.0, 1000.0, 3001)
    errors = [numpy.sum(numpy.abs(current_transfer(frequency, rin, pd) - transfer) ** 2) for rin in candidates]
    best = int(numpy.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise ModelError("no input resistance between 1 and 1000 ohm fits equation (1)")
    return float(candidates[best])


def stage_parameters(frequency, i_stage, v_t, v_conv, v_out, pd):
    """Input resistance, input stage, converter and buffer from the chain's AC run with I_d = 1."""
    band = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if numpy.count_nonzero(band) < 8:
        raise ModelError("too few points in the fitted band")
    parameters = {"stage_rin": input_resistance(frequency[band], i_stage[band], pd)}

    numerator, denominator = fit_rational(frequency[band], (v_t / i_stage)[band], 1, 2)
    if denominator[1] <= 0 or denominator[2] <= 0:
        raise ModelError(f"input stage fit is not stable: {denominator}")
    omega0 = 1 / math.sqrt(denominator[2])
    parameters.update({
        "stage_zt": float(numerator[0]),
        "stage_wz": float(numerator[0] / numerator[1]) if numerator[1] != 0 else 1e30,
        "stage_w0": omega0,
        "stage_q": 1 / (omega0 * denominator[1]),
    })

    for name, response in (("conv", v_conv / v_t), ("buf", v_out / v_conv)):
        numerator, denominator = fit_rational(frequency[band], response[band], 0, 1)
        if denominator[1] <= 0:
            raise ModelError(f"{name} fit is not stable: {denominator}")
        parameters[f"{name}_gain"] = float(numerator[0])
        parameters[f"{name}_wp"] = float(1 / denominator[1])
    return parameters


def dac_parameters(levels):
    """DAC bits from OUTP - OUTN at codes 100000, 011111 and 100000 with each of bits 0 to 4 added.

    The codes lie near the balance point, where the search decides. Far from it the buffer
    compresses, so single bits measured from code 000000 come out small against bit 5.
    """
    if len(levels) != 7:
        raise ModelError(f"expected 7 DAC levels, got {len(levels)}")
    mid, below = levels[0], levels[1]
    parameters = {f"dac_bit{bit}": float(levels[bit + 2] - mid) for bit in range(5)}
    parameters["dac_bit5"] = float(mid - below + sum(parameters.values()))
    parameters["dac_zero"] = float(mid - parameters["dac_bit5"])
    return {name: parameters[name] for name in ["dac_zero"] + [f"dac_bit{bit}" for bit in range(6)]}


def comparator_offset(inputs, preamplifier):
    """Offset that puts the preamplifier's output at zero, as added to the input."""
    for k in range(1, len(inputs)):
        if (preamplifier[k - 1] <= 0) != (preamplifier[k] <= 0):
            share = preamplifier[k - 1] / (preamplifier[k - 1] - preamplifier[k])
            return -float(inputs[k - 1] + share * (inputs[k] - inputs[k - 1]))
    raise ModelError("the preamplifier output does not cross zero in the sweep")


def run(command, folder, log):
    with open(Path(folder, log), "w") as output:
        result = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ModelError(f"{' '.join(map(str, command))} failed with {result.returncode}, see {log}")
    return Path(folder, log).read_text()


def simulate(folder):
    """The chain deck at the corner that signoff gives, through its header and netlist."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    includes = [header, netlist, Path(os.environ["PDK_ROOT"], STDCELLS)]
    includes += [ROOT / "bench" / "fixture.spice", ROOT / "generated" / "thermal_hold.spice"]
    includes += [ROOT / "cells" / "tia.spice", ROOT / "bench" / "model_chain.spice"]
    deck = ["* model bench"] + [f".include {path}" for path in includes] + [".end"]
    Path(folder, "model_chain.sp").write_text("\n".join(deck) + "\n")
    log = run(["ngspice", "-b", "model_chain.sp"], folder, "model_chain.log")
    check_log(log)
    match = re.search(r"^chain_bw_ghz\s*=\s*(\S+)", log, re.MULTILINE)
    if not match:
        raise ModelError("the chain deck printed no chain_bw_ghz")
    return float(match.group(1)), dac_levels(log)


def check_log(log):
    """An ngspice error, such as an alter that named no vector, voids the run."""
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise ModelError(f"ngspice reported {len(errors)} errors in model_chain.log, the first: {errors[0][:80]}")


def dac_levels(log):
    """OUTP - OUTN at the seven DAC codes, printed as dac_level_K = VALUE."""
    levels = []
    for index in range(7):
        found = re.findall(rf"^dac_level_{index}\s*=\s*(\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise ModelError(f"the chain deck printed dac_level_{index} {len(found)} times")
        try:
            level = float(found[0])
        except ValueError:
            level = math.nan
        if not math.isfinite(level):
            raise ModelError(f"dac_level_{index} is not a number: {found[0]!r}")
        levels.append(level)
    return levels


def fit(folder):
    chain_bw_ghz, levels = simulate(folder)
    parameters = photodiode(ROOT / "bench" / "fixture.spice")

    ac = read_wrdata(Path(folder, "model_ac.txt"), 5, True)
    frequency = ac[:, 0].real
    parameters.update(stage_parameters(frequency, ac[:, 2], ac[:, 3], ac[:, 4], ac[:, 5], parameters))

    parameters.update(dac_parameters(levels))

    comparator = read_wrdata(Path(folder, "model_cmp.txt"), 1, False)
    parameters["cmp_offset"] = comparator_offset(comparator[:, 0], comparator[:, 1])

    write_parameters(Path(folder, "model.params"), parameters)
    return chain_bw_ghz, parameters


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


def tone_sweep(folder, parameters_file):
    """The model's own response, from simulating it in Icarus."""
    run(["iverilog", "-g2012", "-o", "tone_sweep.vvp", f"-Ptone_sweep.PARAMETERS=\"{parameters_file}\"",
         str(ROOT / "model" / "tone_sweep.sv"), str(ROOT / "model" / "tia_model.sv")], folder, "iverilog.log")
    log = run(["vvp", "-n", "tone_sweep.vvp"], folder, "tone_sweep.log")
    if "FATAL" in log or "error" in log.lower():
        raise ModelError("the tone sweep stopped, see tone_sweep.log")
    tones = [(float(f), float(m)) for f, m in re.findall(r"^tone (\S+) (\S+)$", log, re.MULTILINE)]
    if len(tones) < 3:
        raise ModelError("the tone sweep printed too few tones")
    return numpy.array(tones)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["fit", "bench"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    arguments = parser.parse_args()
    if not arguments.dir:
        parser.error("--dir or SIGNOFF_DIR is needed")
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        chain_bw_ghz, parameters = fit(folder)
        if arguments.action == "bench":
            tones = tone_sweep(folder, folder / "model.params")
            zt_dbohm, bw_hz = first_fall(tones[:, 0], tones[:, 1])
            bw_ghz = bw_hz / 1e9
            print(f"chain_bw_ghz = {chain_bw_ghz:.4g}")
            print(f"bw_ghz = {bw_ghz:.4g}")
            print(f"zt_dbohm = {zt_dbohm:.4g}")
            print(f"bw_error_pct = {100 * abs(bw_ghz - chain_bw_ghz) / chain_bw_ghz:.4g}")
    except ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
