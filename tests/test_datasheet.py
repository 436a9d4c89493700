import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402
import prbs  # noqa: E402
from test_eye import BITS, UI, nrz  # noqa: E402

FREQUENCY = numpy.logspace(6, numpy.log10(2e11), 213)


def write_columns(path, *columns):
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


# group delay

@pytest.mark.parametrize("delay", [7e-12, 21e-12])
def test_pure_delay_is_its_own_group_delay(delay):
    response = 440 * numpy.exp(-2j * numpy.pi * FREQUENCY * delay)
    assert datasheet.group_delay(FREQUENCY, response) == pytest.approx(delay, rel=1e-3)


def test_one_pole_group_delay():
    # 1 / (1 + j f / fp) delays by (1 / wp) / (1 + (f / fp)^2): 15.9 ps at low frequency, half at the pole
    pole = 10e9
    response = 1 / (1 + 1j * FREQUENCY / pole)
    expected = 1 / (2 * numpy.pi * pole) / (1 + (FREQUENCY / pole) ** 2)
    delay = datasheet.group_delay(FREQUENCY, response)
    assert delay[FREQUENCY < 1e9] == pytest.approx(15.915e-12, rel=1e-3)
    assert numpy.interp(pole, FREQUENCY, delay) == pytest.approx(7.96e-12, rel=0.01)
    assert delay == pytest.approx(expected, rel=0.01, abs=1e-15)


def test_inverted_output_keeps_the_group_delay():
    response = -440 * numpy.exp(-2j * numpy.pi * FREQUENCY * 12e-12)
    assert datasheet.group_delay(FREQUENCY, response) == pytest.approx(12e-12, rel=1e-3)


def test_falling_frequency_is_refused():
    with pytest.raises(datasheet.DataError):
        datasheet.group_delay(FREQUENCY[::-1], numpy.ones(len(FREQUENCY)))


def test_ac_file_gives_the_group_delay(tmp_path):
    response = 440 * numpy.exp(-2j * numpy.pi * FREQUENCY * 21e-12)
    path = write_columns(tmp_path / "ac.txt", FREQUENCY, response.real, response.imag)
    frequency, read = datasheet.read_ac(path)
    assert numpy.abs(read) == pytest.approx(440)
    assert datasheet.group_delay(frequency, read) == pytest.approx(21e-12, rel=1e-3)


@pytest.mark.parametrize("text", ["", "1e6 440 0\n2e6 440 0\n", "1e6 440\n2e6 440\n3e6 440\n",
                                  "1e6 440 0\n2e6 abc 0\n3e6 440 0\n", "1e6 440 0\n2e6 nan 0\n3e6 440 0\n",
                                  "3e6 440 0\n2e6 440 0\n1e6 440 0\n", "1e6 0 0\n2e6 0 0\n3e6 0 0\n"])
def test_garbled_ac_file_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(datasheet.DataError):
        datasheet.read_ac(path)


def test_missing_ac_file_fails(tmp_path):
    with pytest.raises(datasheet.DataError):
        datasheet.read_ac(tmp_path / "ac.txt")


def test_noise_file_gives_the_input_column(tmp_path):
    path = write_columns(tmp_path / "noise.txt", FREQUENCY, numpy.full(len(FREQUENCY), 7e-9),
                         numpy.full(len(FREQUENCY), 16e-12))
    frequency, density = datasheet.read_noise(path)
    assert density == pytest.approx(16e-12)


# eye

def test_folded_eye_is_open_at_the_middle_of_each_interval():
    settings = type("Settings", (), {"start": 10e-9, "sent_periods": 3, "ui": UI, "seed": 0x5A})
    # edges a whole interval long leave one best phase, the middle of the bit
    time, wave = nrz(delay=57e-12, edge=UI)
    axis, traces, figures = datasheet.fold_eye(time, wave, settings)
    assert axis[-1] == pytest.approx(2 * UI)
    assert traces.shape == (prbs.PERIOD, len(axis))
    middle = len(axis) // 4
    for sample in (middle, 3 * middle):
        assert numpy.abs(traces[:, sample]) == pytest.approx(0.1, rel=0.06)
    # the bits at 0.5 UI of each trace follow the pattern from the first measured bit
    first = 3 * prbs.PERIOD - 2 * prbs.PERIOD
    sent = [BITS[(first + 2 * index) % prbs.PERIOD] for index in range(prbs.PERIOD)]
    assert list(traces[:, middle] > 0) == [bool(bit) for bit in sent]
    # a change of bit crosses zero between the two intervals
    changes = traces[:, middle] * traces[:, 3 * middle] < 0
    assert numpy.abs(traces[changes, 2 * middle]) == pytest.approx(0, abs=0.005)


def test_eye_settings_come_from_the_system_bench():
    settings = datasheet.eye_settings(datasheet.read_config(ROOT / "signoff/tia.toml"))
    assert settings.start == pytest.approx(130e-9)
    assert settings.sent_periods == 3


# rows table

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_hot"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 48
unit = "dBohm"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 8
unit = "mV"

[[spec]]
name = "raw"
figure = "trim.raw_mv"
unit = "mV"
stretch = true

[[spec]]
name = "model"
figure = "model.error_pct"
max = 10
"""


def make_run(tmp_path, lines):
    folder = tmp_path / "spec"
    (folder / "ac" / "tt").mkdir(parents=True)
    (folder / "ac" / "tt" / "cells.spice").write_text("* The cells of bench ac\n* itia, extracted by Magic\n* bias\n")
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    return datasheet.read_config(config), datasheet.Run([tmp_path])


def table_rows(text):
    rows = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        rows[cells[0]] = cells
    return rows


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_table_keeps_the_binding_sample_in_either_order(tmp_path, order):
    lines = [f"offset,tt sample {index + 1},{value},mV,schematic" for index, value in enumerate(order)]
    lines += [f"gain,ss_hot vdd={vdd},{value},dBohm,schematic" for vdd, value in zip((2.375, 2.625), order)]
    lines += [f"raw,tt sample {index + 1},{value},mV,schematic" for index, value in enumerate(order)]
    config, run = make_run(tmp_path, lines)
    rows = table_rows(datasheet.rows_table(config, run, ["tt", "ss_hot"]))
    assert rows["offset"][1:4] == ["≤ 8 mV", "3", "–"]
    assert rows["gain"][1:4] == ["≥ 48 dBohm", "–", "1"]
    assert rows["raw"][1:3] == ["reported", "3"]
    assert rows["offset"][-1] == "trim, 2 samples"
    assert rows["gain"][-1] == "ac, vdd=2.375, vdd=2.625"


def test_table_names_the_netlist_and_the_extracted_blocks(tmp_path):
    config, run = make_run(tmp_path, ["gain,tt,52.84489,dBohm,schematic", "gain,ss_hot,51.4,dBohm,schematic"])
    rows = table_rows(datasheet.rows_table(config, run, ["tt", "ss_hot"]))
    assert rows["gain"][1:] == ["≥ 48 dBohm", "52.84", "51.4", "schematic (itia extracted)", "ac"]
    assert rows["model"][-2:] == ["not measured", "model"]


def test_three_sigma_row_keeps_its_binding_side(tmp_path):
    lines = ['gain,"tt, 3sigma of 50 samples",95.5,dBohm,schematic', 'gain,"tt, 3sigma of 50 samples",38.1,dBohm,schematic']
    config, run = make_run(tmp_path, lines)
    rows = table_rows(datasheet.rows_table(config, run, ["tt"]))
    assert rows["gain"][2] == "38.1"
    assert rows["gain"][-1] == "ac, 3sigma of 50 samples"


@pytest.mark.parametrize("lines", [["gain,tt,abc,dBohm,schematic"], ["gain,tt,52"], ["other,tt,1,V,schematic"]])
def test_garbled_values_fail(tmp_path, lines):
    with pytest.raises(datasheet.DataError):
        config, run = make_run(tmp_path, lines)
        datasheet.rows_table(config, run, ["tt"])


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\ngain,52\n")
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(path)


# command

def test_missing_curve_fails_before_anything_is_drawn(tmp_path):
    # the ac and trim data are there, the noise and system runs are not
    config, run = make_run(tmp_path, ["gain,tt,52.8,dBohm,schematic"])
    response = 440 / (1 + 1j * FREQUENCY / 20e9)
    write_columns(tmp_path / "spec" / "ac" / "tt" / "ac.txt", FREQUENCY, response.real, response.imag)
    done = subprocess.run([sys.executable, ROOT / "tools/datasheet.py", tmp_path / "spec", "--corners", "tt",
                           "--config", tmp_path / "config.toml",
                           "--figures", tmp_path / "pictures", "--table", tmp_path / "rows.md"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "noise" in done.stderr
    assert not (tmp_path / "pictures").exists()
    assert not (tmp_path / "rows.md").exists()


def test_missing_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "tools/datasheet.py", tmp_path / "none",
                           "--figures", tmp_path / "pictures", "--table", tmp_path / "rows.md"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "values.csv" in done.stderr


def test_measurements_load_without_matplotlib():
    done = subprocess.run([sys.executable, "-c", "import sys; sys.path.insert(0, 'tools'); import datasheet; "
                           "assert 'matplotlib' not in sys.modules"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_table_replaces_the_text_between_the_markers():
    document = f"# Sheet\n\n{datasheet.ROWS_BEGIN}\n| old |\n{datasheet.ROWS_END}\n\nAfter.\n"
    table = "| Row | Limit |\n|---|---|\n| power | ≤ 110 mW |\n"
    placed = datasheet.place_table(document, table)
    assert placed == f"# Sheet\n\n{datasheet.ROWS_BEGIN}\n{table}{datasheet.ROWS_END}\n\nAfter.\n"
    assert "| old |" not in placed


@pytest.mark.parametrize("document", [
    "no markers at all\n",
    f"{datasheet.ROWS_BEGIN}\nonly the first\n",
    f"{datasheet.ROWS_END}\nswapped\n{datasheet.ROWS_BEGIN}\n",
])
def test_table_without_both_markers_in_order_fails(document):
    with pytest.raises(datasheet.DataError):
        datasheet.place_table(document, "| Row |\n")
