import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import eye  # noqa: E402
import prbs  # noqa: E402

UI = 40e-12
START = 10e-9
BITS = prbs.prbs7(0x5A, prbs.PERIOD)


def nrz(delay, isi=0.0, amplitude=0.1, periods=3, tail=8, step=UI / 40, edge=12e-12, invert=False):
    """Differential output with a known latency, and a post-cursor of `isi` times the previous bit.

    The source sends `periods` pattern periods and then holds its last bit for `tail` UI, as the
    PWL source of the system bench does.
    """
    sent = periods * prbs.PERIOD
    time = numpy.arange(0, START + (sent + tail) * UI, step)
    index = numpy.floor((time - START - delay) / UI).astype(int)
    held = numpy.minimum(index, sent - 1)
    pattern = 2.0 * numpy.array(BITS) - 1
    symbol = numpy.where(index >= 0, pattern[held % prbs.PERIOD], -1.0)
    previous = numpy.where(index >= 1, pattern[numpy.minimum(index - 1, sent - 1) % prbs.PERIOD], -1.0)
    level = amplitude * (symbol + isi * previous)
    # linear edges of `edge` centred on each bit boundary
    kernel = numpy.ones(max(1, int(round(edge / step)))) / max(1, int(round(edge / step)))
    wave = numpy.convolve(level, kernel, mode="same")
    return time, -wave if invert else wave


def write_record(path, time, wave, done_at=1e-9):
    done = numpy.where(time >= done_at, 1.2, 0.0)
    numpy.savetxt(path, numpy.column_stack([time, wave, time, done]))
    return path


def test_clean_eye_is_full_and_error_free():
    time, wave = nrz(delay=57e-12)
    figures = eye.measure(time, wave, BITS, START, UI, 3)
    assert figures["eye_pct"] == pytest.approx(100, abs=1)
    assert figures["bit_errors"] == 0
    assert figures["swing_mv"] == pytest.approx(200, rel=0.01)


def test_known_intersymbol_interference():
    # levels 1 +- 0.25: lowest one 0.75, highest zero -0.75 over a mean swing of 2
    time, wave = nrz(delay=57e-12, isi=0.25)
    figures = eye.measure(time, wave, BITS, START, UI, 3)
    assert figures["eye_pct"] == pytest.approx(75, abs=1.5)
    assert figures["bit_errors"] == 0


@pytest.mark.parametrize("delay", [23e-12, 57e-12, 1337e-12])
def test_latency_is_found(delay):
    time, wave = nrz(delay=delay, tail=45)
    figures = eye.measure(time, wave, BITS, START, UI, 3, max_latency_ui=40)
    assert figures["latency_ps"] == pytest.approx(delay * 1e12, abs=UI * 1e12 / 16)


def test_inverted_output_fails():
    time, wave = nrz(delay=57e-12, invert=True)
    figures = eye.measure(time, wave, BITS, START, UI, 3)
    assert figures["eye_pct"] < 0
    assert figures["bit_errors"] >= 100


def test_half_interval_shift_moves_the_latency():
    early = eye.measure(*nrz(delay=100e-12), BITS, START, UI, 3)
    late = eye.measure(*nrz(delay=120e-12), BITS, START, UI, 3)
    assert late["latency_ps"] - early["latency_ps"] == pytest.approx(20, abs=1)


@pytest.mark.parametrize("closed", [(0.1, 0.4), (0.6, 0.9)])
def test_best_phase_is_the_open_half(closed):
    # the eye is nearly shut over one part of each interval and wide open over the rest, in either order
    delay = 57e-12
    time, wave = nrz(delay=delay, edge=1e-12)
    position = ((time - START - delay) / UI) % 1
    shut = (position > closed[0]) & (position < closed[1])
    wave = numpy.where(shut, wave * 0.1, wave)
    figures = eye.measure(time, wave, BITS, START, UI, 3)
    assert figures["eye_pct"] == pytest.approx(100, abs=1)
    assert not closed[0] < (figures["phase_ui"] * UI - (figures["latency_ps"] * 1e-12 - delay)) / UI % 1 < closed[1]


@pytest.mark.parametrize("where", [0.25, 0.75])
def test_one_weak_bit_sets_the_opening_wherever_it_lies(where):
    time, wave = nrz(delay=57e-12)
    # pull down one 'one' bit inside the measured window, early or late in it
    window_start = time[-1] - 2 * prbs.PERIOD * UI
    target = window_start + where * 2 * prbs.PERIOD * UI
    ones = [k for k in range(prbs.PERIOD * 4) if BITS[k % prbs.PERIOD]]
    bit = min(ones, key=lambda k: abs(START + 57e-12 + (k + 0.5) * UI - target))
    centre = START + 57e-12 + (bit + 0.5) * UI
    wave = wave.copy()
    wave[numpy.abs(time - centre) < 0.45 * UI] -= 0.05
    figures = eye.measure(time, wave, BITS, START, UI, 3)
    assert figures["eye_pct"] == pytest.approx(75, abs=1.5)


def test_unfinished_trim_counts_every_bit(tmp_path):
    time, wave = nrz(delay=57e-12)
    path = write_record(tmp_path / "late.txt", time, wave, done_at=START + 1e-9)
    done = subprocess.run([sys.executable, ROOT / "tools/eye.py", path, "--start", str(START), "--sent-periods", "3"],
                          capture_output=True, text=True, check=True)
    assert f"bit_errors = {2 * prbs.PERIOD}" in done.stdout


def test_command_prints_figures(tmp_path):
    time, wave = nrz(delay=57e-12, isi=0.25)
    path = write_record(tmp_path / "good.txt", time, wave)
    done = subprocess.run([sys.executable, ROOT / "tools/eye.py", path, "--start", str(START), "--sent-periods", "3"],
                          capture_output=True, text=True, check=True)
    values = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    assert float(values["eye_pct"]) == pytest.approx(75, abs=1.5)
    assert values["bit_errors"] == "0"


@pytest.mark.parametrize("text", ["", "0 1 0\n", "0 0.1 0 0\nabc def 1 2\n", "1 0.1 1 0\n0 0.1 0 0\n", "0 nan 0 0\n1 0 1 0\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    done = subprocess.run([sys.executable, ROOT / "tools/eye.py", path, "--start", "0", "--sent-periods", "3"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "eye_pct" not in done.stdout


def test_missing_record_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "tools/eye.py", tmp_path / "none.txt", "--start", "0", "--sent-periods", "3"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_short_record_fails():
    time, wave = nrz(delay=57e-12, tail=0)
    with pytest.raises(eye.MeasurementError):
        eye.measure(time, wave, BITS, START, UI, 3)


def test_held_level_after_the_data_is_not_judged():
    # the source holds a one after its last bit; judged as the pattern's next bits it would be errors
    time, wave = nrz(delay=30e-12, tail=40)
    figures = eye.measure(time, wave, BITS, START, UI, 3)
    assert figures["bit_errors"] == 0
    assert figures["eye_pct"] == pytest.approx(100, abs=1)


def test_too_few_periods_sent_fails():
    time, wave = nrz(delay=57e-12)
    with pytest.raises(eye.MeasurementError):
        eye.measure(time, wave, BITS, START, UI, 2)


def test_missing_sent_periods_fails(tmp_path):
    time, wave = nrz(delay=57e-12)
    path = write_record(tmp_path / "good.txt", time, wave)
    done = subprocess.run([sys.executable, ROOT / "tools/eye.py", path, "--start", str(START)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "eye_pct" not in done.stdout
