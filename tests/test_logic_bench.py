import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "tests/cases/logic_model.params"
SOURCES = [ROOT / "tests/logic/trim_sar_bench.sv", ROOT / "model/tia_model.sv", ROOT / "rtl/trim_sar.sv"]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def bench(tmp_path, parameters):
    """Chosen searches only, so that the test stays short."""
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", program, f'-Ptrim_sar_bench.PARAMETERS="{parameters}"',
                    "-Ptrim_sar_bench.RANDOM_SEARCHES=0", "-Ptrim_sar_bench.INTERRUPTED_SEARCHES=0",
                    *SOURCES], check=True)
    return subprocess.run(["vvp", "-n", program], capture_output=True, text=True, cwd=tmp_path)


def searches(output):
    found = re.findall(r"^search \d+: extra offset (\S+) mV, ideal code (\S+), final code (\d+)$",
                       output, re.MULTILINE)
    return [(float(extra), float(ideal), int(code)) for extra, ideal, code in found]


def test_ideal_codes_of_a_binary_dac(tmp_path):
    done = bench(tmp_path, PARAMETERS)
    assert done.returncode == 0
    assert "failures = 0" in done.stdout.splitlines()

    # LSB 2.4 mV, 75 mV at code 0, comparator offset +0.3 mV: with no extra offset the
    # comparator input crosses zero at 75.3 / 2.4 = 31.375, so the ideal code is 30.875.
    found = searches(done.stdout)
    assert len(found) == 7
    # On the MSB boundary the comparator input at code 32 is zero up to rounding, so
    # either neighbour is right.
    expected = [(0.0, 30.875, {31}), (-74.1, 0.0, {0}), (77.1, 63.0, {63}), (1.5, 31.5, {31, 32}),
                (-33.3, 17.0, {17}), (-122.1, -20.0, {0}), (125.1, 83.0, {63})]
    for (extra, ideal, code), (extra_expected, ideal_expected, codes) in zip(found, expected):
        assert extra == pytest.approx(extra_expected, abs=1e-3)
        assert ideal == pytest.approx(ideal_expected, abs=1e-3)
        assert code in codes


def with_line(tmp_path, name, line):
    text = "".join(l for l in PARAMETERS.read_text().splitlines(keepends=True) if not l.startswith(name + " "))
    path = tmp_path / "garbled.params"
    path.write_text(text + line)
    return path


def test_a_missing_parameter_file_fails(tmp_path):
    done = bench(tmp_path, tmp_path / "none.params")
    assert done.returncode != 0
    assert "failures =" not in done.stdout


@pytest.mark.parametrize("name, line", [("dac_bit3", "dac_bit3 abc\n"), ("dac_bit5", ""),
                                        ("dac_bit5", "dac_bit5 -0.070\n")],
                         ids=["garbled", "missing", "not_monotonic"])
def test_a_bad_dac_fails(tmp_path, name, line):
    done = bench(tmp_path, with_line(tmp_path, name, line))
    assert done.returncode != 0
    assert "failures =" not in done.stdout


def test_the_run_script_fails_without_a_parameter_file(tmp_path):
    done = subprocess.run([ROOT / "tests/logic/run.sh", tmp_path / "none.params", tmp_path / "work"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "failures =" not in done.stdout
