"""Model bench: fit the real-number model to the chain at one corner, then compare it with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eye  # noqa: E402
import prbs  # noqa: E402
import wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# photodiode and bond-wire elements of the fixture, as the model names them
PHOTODIODE = {"cj": "pd_cj", "rs": "pd_rs", "cp": "pd_cp", "cin": "pd_cin", "lb": "pd_lb"}

# stage fits span the band that sets the bandwidth
FIT_LOW_HZ = 1e9
FIT_HIGH_HZ = 40e9

# single-bit pulse and PRBS7 data, as the system bench sends them
UNIT_INTERVAL = 40e-12
EDGE = 12e-12
AMPLITUDE = 100e-6
PULSE_STOP = 400e-12
EYE_START = 1e-9
EYE_PERIODS = 3

# The AC run's shape counts for this much against the pulse in the refined fit.
AC_WEIGHT = 0.5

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


def chain_response(frequency, parameters):
    """OUTP - OUTN over I_d of the model's fast path, as model/tia_model.sv builds it, at each frequency."""
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)
    p = parameters
    photodiode_path = current_transfer(frequency, p["stage_rin"], p)
    stage = p["stage_zt"] * (1 + s / p["stage_wz"]) / (1 + s / (p["stage_w0"] * p["stage_q"]) + (s / p["stage_w0"]) ** 2)
    converter = p["conv_gain"] / (1 + s / p["conv_wp"])
    buffer = p["buf_gain"] / (1 + s / p["buf_wp"])
    return photodiode_path * stage * converter * buffer


def pulse_waveform():
    """Corners (time, current) of one 100 uA bit with 12 ps edges, the bit from 1 UI to 2 UI."""
    return prbs.pwl_points([0, 1, 0], UNIT_INTERVAL, EDGE, 0.0, AMPLITUDE)


def eye_waveform():
    """Corners of the system bench's PRBS7 photocurrent, dark until EYE_START."""
    bits = prbs.prbs7(count=prbs.PERIOD * EYE_PERIODS)
    return [(0.0, 0.0)] + [(EYE_START + time, value) for time, value in
                           prbs.pwl_points(bits, UNIT_INTERVAL, EDGE, 0.0, AMPLITUDE)]


def model_pulse(parameters, waveform, time, delay=0.0, step=0.25e-12, points=8192):
    """Fast-path response to a piecewise-linear photocurrent, by FFT, at the given times.

    The window (2 ns) is long against every pole of the fast path, so the wrap-around is nil.
    """
    grid = numpy.arange(points) * step
    corners = numpy.array(waveform)
    current = numpy.interp(grid, corners[:, 0], corners[:, 1])
    frequency = numpy.fft.rfftfreq(points, step)
    transfer = chain_response(frequency, parameters) * numpy.exp(-2j * math.pi * frequency * delay)
    response = numpy.fft.irfft(numpy.fft.rfft(current) * transfer, points)
    return numpy.interp(time, grid, response)


def least_squares(residuals, start, iterations=80):
    """Levenberg-Marquardt on a residual vector, with a forward-difference Jacobian."""
    x = numpy.array(start, dtype=float)
    r = residuals(x)
    cost = r @ r
    damping = 1e-3
    for _ in range(iterations):
        jacobian = numpy.empty((len(r), len(x)))
        for k in range(len(x)):
            nudge = numpy.zeros(len(x))
            nudge[k] = 1e-6
            jacobian[:, k] = (residuals(x + nudge) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal) + 1e-12), -gradient)
            trial = residuals(x + step)
            if trial @ trial < cost:
                x, r = x + step, trial
                improvement = cost - r @ r
                cost = r @ r
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return x, cost
        if improvement < 1e-12 * cost:
            break
    return x, cost


def refine_chain(start, frequency, chain_ac, time, pulse):
    """R_in and the input stage refitted to the chain's single-bit pulse and AC shape.

    The block fits leave out how the stage's input impedance shapes the photodiode's current,
    so their product misses the chain's peaking and its first post-cursor. The refit keeps
    the block fits' photodiode, converter and buffer and moves R_in, Z_t, the zero, w_0 and Q
    to match the pulse (main cursor included, so the gain is the one at 100 uA) and the AC
    run's response over its own 1 GHz value from 1 to 40 GHz, in magnitude and phase. A free
    delay lines the pulses up; it is not part of the model.
    """
    time = numpy.asarray(time, dtype=float)
    pulse = numpy.asarray(pulse, dtype=float)
    if len(time) != len(pulse) or len(time) < 50 or numpy.any(numpy.diff(time) <= 0):
        raise ModelError("the chain's pulse record is too short or out of order")
    main = float(numpy.max(numpy.abs(pulse)))
    if not main > 0:
        raise ModelError("the chain's pulse record is flat")
    band = (frequency >= FIT_LOW_HZ) & (frequency <= FIT_HIGH_HZ)
    if numpy.count_nonzero(band) < 8:
        raise ModelError("too few points in the fitted band")
    reference = complex(numpy.interp(1e9, frequency, chain_ac.real), numpy.interp(1e9, frequency, chain_ac.imag))
    shape = chain_ac[band] / reference
    waveform = pulse_waveform()

    def parameters(x):
        found = dict(start)
        found["stage_rin"] = start["stage_rin"] * math.exp(x[0])
        found["stage_zt"] = start["stage_zt"] * math.exp(x[1])
        found["stage_wz"] = 1 / (x[2] * 1e-12) if x[2] != 0 else 1e30
        found["stage_w0"] = start["stage_w0"] * math.exp(x[3])
        found["stage_q"] = start["stage_q"] * math.exp(x[4])
        return found

    def residuals(x):
        found = parameters(x)
        delay = x[5] * 1e-12
        in_time = (model_pulse(found, waveform, time, delay) - pulse) / main / math.sqrt(len(time))
        model = chain_response(frequency[band], found) * numpy.exp(-2j * math.pi * frequency[band] * delay)
        model_reference = chain_response([1e9], found)[0] * numpy.exp(-2j * math.pi * 1e9 * delay)
        in_frequency = AC_WEIGHT * (model / model_reference - shape) / math.sqrt(numpy.count_nonzero(band))
        return numpy.concatenate([in_time, in_frequency.real, in_frequency.imag])

    x, _ = least_squares(residuals, [0.0, 0.0, 1e12 / start["stage_wz"], 0.0, 0.0, 0.0])
    found = parameters(x)
    if not 1.0 < found["stage_rin"] < 1000.0:
        raise ModelError(f"the refit puts R_in at {found['stage_rin']:.3g} ohm")
    if not 0.1 < found["stage_q"] < 10.0:
        raise ModelError(f"the refit puts the input stage's Q at {found['stage_q']:.3g}")
    return {name: float(found[name]) for name in ("stage_rin", "stage_zt", "stage_wz", "stage_w0", "stage_q")}


def thermal_parameters(dc_slope, held_low, unit_tau):
    """Self-heating shelf: the DC slope, devices free to heat, over the held AC gain at low frequency."""
    for name, value in (("DC slope", dc_slope), ("held low-frequency gain", held_low), ("thermal time constant", unit_tau)):
        if not math.isfinite(value) or value == 0:
            raise ModelError(f"the {name} is {value}")
    shelf = dc_slope / held_low
    if not 0.5 < shelf < 2.0:
        raise ModelError(f"a self-heating shelf of {shelf:.3g} times is out of range")
    if not 0.1e-9 < unit_tau < 100e-9:
        raise ModelError(f"a thermal time constant of {unit_tau:.3g} s is out of range")
    return {"thermal_shelf": float(shelf), "thermal_tau": float(unit_tau)}


def cursors(time, response, pulse_start, unit_interval=UNIT_INTERVAL, step=0.05e-12):
    """Pre-cursor, main cursor and two post-cursors of a single-bit pulse response.

    Each is taken above the level before the pulse, one unit interval apart, around the
    response's own main-cursor phase (its largest excursion from that level).
    """
    time = numpy.asarray(time, dtype=float)
    response = numpy.asarray(response, dtype=float)
    if len(time) != len(response) or len(time) < 10 or not numpy.all(numpy.isfinite(response)):
        raise ModelError("the pulse record is short or not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise ModelError("the pulse record's time does not rise")
    before = response[time <= pulse_start]
    if len(before) == 0:
        raise ModelError("the pulse record starts after the pulse")
    level = float(numpy.mean(before))
    grid = numpy.arange(pulse_start, time[-1], step)
    excursion = numpy.interp(grid, time, response) - level
    peak = int(numpy.argmax(numpy.abs(excursion)))
    phase = float(grid[peak])
    if phase - unit_interval < time[0] or phase + 2 * unit_interval > time[-1]:
        raise ModelError("the pulse record does not hold one UI before and two after its main cursor")
    values = [float(numpy.interp(phase + k * unit_interval, time, response)) - level for k in (-1, 0, 1, 2)]
    if values[1] == 0:
        raise ModelError("the pulse response has no main cursor")
    return values, phase


def cursor_error_pct(model, transistors):
    """Largest difference over the four cursors, over the transistors' main cursor, in percent."""
    if len(model) != 4 or len(transistors) != 4:
        raise ModelError("four cursors are needed from each response")
    if transistors[1] == 0:
        raise ModelError("the transistors' main cursor is zero")
    return 100.0 * max(abs(m - t) for m, t in zip(model, transistors)) / abs(transistors[1])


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


def corner_includes():
    """The corner's header and netlist that signoff gives, then the kit's standard cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    return [header, netlist, Path(os.environ["PDK_ROOT"], STDCELLS)]


def spice_deck(folder, name, includes, lines=()):
    deck = [f"* {name}"] + [f".include {path}" for path in includes] + list(lines) + [".end"]
    Path(folder, f"{name}.sp").write_text("\n".join(deck) + "\n")
    log = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    check_log(log, f"{name}.log")
    return log


def simulate(folder):
    """The chain with its thermal nodes held: AC, DC slope, DAC levels and the comparator."""
    includes = corner_includes() + [ROOT / "bench" / "fixture.spice", ROOT / "generated" / "thermal_hold.spice",
                                    ROOT / "cells" / "tia.spice"]
    log = spice_deck(folder, "model_chain", includes,
                     ["iph 0 pdj dc 0 ac 1", f".include {ROOT / 'bench' / 'model_chain.spice'}"])
    return {
        "chain_bw_ghz": printed(log, "chain_bw_ghz"),
        "dc_slope": printed(log, "chain_zt_dc_ohm"),
        "dac_levels": dac_levels(log),
    }


def simulate_pulse(folder):
    """The single-bit pulse on the chain with the devices free to heat, and the unit npn13G2's time constant.

    The thermal holds are left out here because their 1 F capacitors make the transient about
    three times slower.
    """
    corners = " ".join(f"{time * 1e12:.4f}p {value:.6g}" for time, value in pulse_waveform())
    includes = corner_includes() + [ROOT / "bench" / "fixture.spice", ROOT / "cells" / "tia.spice"]
    log = spice_deck(folder, "model_pulse", includes,
                     [f"iph 0 pdj pwl({corners})", f".include {ROOT / 'bench' / 'model_pulse.spice'}"])
    pulse = read_wrdata(Path(folder, "model_pulse.txt"), 1, False)
    return {"pulse_time": pulse[:, 0], "pulse": pulse[:, 1], "unit_tau": printed(log, "unit_tau_s")}


def printed(log, name):
    """A figure that an ngspice deck printed exactly once as NAME = VALUE."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"the deck printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a number: {found[0]!r}")
    return value


def check_log(log, name="model_chain.log"):
    """An ngspice error, such as an alter that named no vector, voids the run."""
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise ModelError(f"ngspice reported {len(errors)} errors in {name}, the first: {errors[0][:80]}")


def dac_levels(log):
    """OUTP - OUTN at the seven DAC codes, printed as dac_level_K = VALUE."""
    return [printed(log, f"dac_level_{index}") for index in range(7)]


def fit(folder):
    chain = simulate(folder)
    chain.update(simulate_pulse(folder))
    parameters = photodiode(ROOT / "bench" / "fixture.spice")

    ac = read_wrdata(Path(folder, "model_ac.txt"), 5, True)
    frequency = ac[:, 0].real
    if frequency[0] > 10e6:
        raise ModelError("the AC run starts above 10 MHz, so it has no low-frequency gain")
    parameters.update(stage_parameters(frequency, ac[:, 2], ac[:, 3], ac[:, 4], ac[:, 5], parameters))

    pulse_start = pulse_waveform()[1][0]
    pulse_time, pulse = chain["pulse_time"], chain["pulse"]
    level = float(numpy.mean(pulse[pulse_time <= pulse_start]))
    parameters.update(refine_chain(parameters, frequency, ac[:, 5], pulse_time, pulse - level))
    parameters.update(thermal_parameters(chain["dc_slope"], ac[0, 5].real, chain["unit_tau"]))

    parameters.update(dac_parameters(chain["dac_levels"]))

    comparator = read_wrdata(Path(folder, "model_cmp.txt"), 1, False)
    parameters["cmp_offset"] = comparator_offset(comparator[:, 0], comparator[:, 1])

    write_parameters(Path(folder, "model.params"), parameters)
    return chain["chain_bw_ghz"], parameters, cursors(pulse_time, pulse, pulse_start)[0]


def write_parameters(path, parameters):
    Path(path).write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))


def compile_model(folder, top, parameters_file, overrides=()):
    arguments = [f"-P{top}.PARAMETERS=\"{parameters_file}\""] + [f"-P{top}.{name}={value}" for name, value in overrides]
    run(["iverilog", "-g2012", "-o", f"{top}.vvp", *arguments, str(ROOT / "model" / f"{top}.sv"),
         str(ROOT / "model" / "tia_model.sv")], folder, f"{top}.iverilog.log")


def simulate_model(folder, top):
    log = run(["vvp", "-n", f"{top}.vvp"], folder, f"{top}.log")
    if "FATAL" in log or "error" in log.lower():
        raise ModelError(f"the model stopped, see {top}.log")
    return log


def tone_sweep(folder, parameters_file):
    """The model's own response, from simulating it in Icarus."""
    compile_model(folder, "tone_sweep", parameters_file, [("STEP_PS", 0.5)])
    log = simulate_model(folder, "tone_sweep")
    tones = [(float(f), float(m)) for f, m in re.findall(r"^tone (\S+) (\S+)$", log, re.MULTILINE)]
    if len(tones) < 3:
        raise ModelError("the tone sweep printed too few tones")
    return numpy.array(tones)


def model_response(folder, parameters_file, waveform, stop, name, step_ps):
    """The model's OUTP - OUTN in Icarus for a piecewise-linear photocurrent, as times and levels."""
    Path(folder, f"{name}.pwl").write_text("".join(f"{time * 1e12:.4f} {value:.6e}\n" for time, value in waveform))
    compile_model(folder, "pwl_response", parameters_file,
                  [("WAVEFORM", f'"{Path(folder, name + ".pwl")}"'), ("STEP_PS", step_ps), ("STOP_PS", stop * 1e12)])
    log = run(["vvp", "-n", "pwl_response.vvp"], folder, f"{name}.log")
    if "FATAL" in log or "error" in log.lower():
        raise ModelError(f"the model stopped, see {name}.log")
    samples = numpy.array([(float(t), float(v)) for t, v in re.findall(r"^sample (\S+) (\S+)$", log, re.MULTILINE)])
    if len(samples) < 10:
        raise ModelError(f"the model printed too few samples, see {name}.log")
    return samples[:, 0] * 1e-12, samples[:, 1]


def model_eye(folder, parameters_file):
    """PRBS7 eye of the model, measured as the system bench's eye is."""
    stop = EYE_START + (EYE_PERIODS * prbs.PERIOD + 8) * UNIT_INTERVAL
    time, level = model_response(folder, parameters_file, eye_waveform(), stop, "model_eye", 0.5)
    try:
        return eye.measure(time, level, prbs.prbs7(count=prbs.PERIOD), EYE_START, UNIT_INTERVAL, EYE_PERIODS)
    except eye.MeasurementError as error:
        raise ModelError(f"model eye: {error}") from None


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
        chain_bw_ghz, parameters, chain_cursors = fit(folder)
        if arguments.action == "bench":
            parameters_file = folder / "model.params"
            tones = tone_sweep(folder, parameters_file)
            zt_dbohm, bw_hz = first_fall(tones[:, 0], tones[:, 1])
            bw_ghz = bw_hz / 1e9

            pulse_start = pulse_waveform()[1][0]
            time, level = model_response(folder, parameters_file, pulse_waveform(), PULSE_STOP, "model_pulse_rnm", 0.1)
            model_cursors = cursors(time, level, pulse_start)[0]
            eye_figures = model_eye(folder, parameters_file)

            print(f"chain_bw_ghz = {chain_bw_ghz:.4g}")
            print(f"bw_ghz = {bw_ghz:.4g}")
            print(f"zt_dbohm = {zt_dbohm:.4g}")
            print(f"bw_error_pct = {100 * abs(bw_ghz - chain_bw_ghz) / chain_bw_ghz:.4g}")
            for label, values in (("chain", chain_cursors), ("model", model_cursors)):
                for name, value in zip(("pre", "main", "post1", "post2"), values):
                    print(f"{label}_{name}_mv = {value * 1e3:.4g}")
            print(f"cursor_error_pct = {cursor_error_pct(model_cursors, chain_cursors):.4g}")
            print(f"thermal_shelf_db = {20 * math.log10(parameters['thermal_shelf']):.4g}")
            print(f"thermal_tau_ns = {parameters['thermal_tau'] * 1e9:.4g}")
            print(f"eye_pct = {eye_figures['eye_pct']:.4g}")
            print(f"eye_swing_mv = {eye_figures['swing_mv']:.4g}")
            print(f"eye_opening_mv = {eye_figures['eye_pct'] * eye_figures['swing_mv'] / 100:.4g}")
    except ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
