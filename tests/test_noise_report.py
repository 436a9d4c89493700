import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noise_report  # noqa: E402


def log(entries):
    return "".join(f"onoise_total_{name} = {value:.10e}\n" for name, value in entries)


def test_parts_of_a_device_are_not_counted_twice():
    text = log([("q.xdut.xitia.xq6.qnpn13g2", 3e-6), ("q.xdut.xitia.xq6.qnpn13g2_ib", 2e-6),
                ("q.xdut.xitia.xq6.qnpn13g2_ic", 2.236e-6), ("rs", 1e-6), ("rs_thermal", 1e-6)])
    found = noise_report.contributors(text)
    assert set(found) == {"xdut.xitia.xq6", "rs"}
    assert found["xdut.xitia.xq6"] == pytest.approx(3e-6)
    assert found["rs"] == pytest.approx(1e-6)


def test_two_models_of_one_instance_add_in_power():
    # a resistor shows up as its body and its terminal resistance under one instance
    text = log([("n.xdut.xitia.xrf.nr1", 3e-6), ("n.xdut.xitia.xrf.nrterm", 4e-6)])
    assert noise_report.contributors(text)["xdut.xitia.xrf"] == pytest.approx(5e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contributor_is_listed_first_in_either_order(tmp_path, order):
    entries = [("n.xdut.xitia.xrf.nr1", 4e-4), ("q.xdut.xitia.xq6.qnpn13g2", 1e-4)][::order]
    path = tmp_path / "run.log"
    path.write_text(log(entries))
    done = subprocess.run([sys.executable, ROOT / "tools/noise_report.py", path],
                          capture_output=True, text=True, check=True)
    lines = done.stdout.strip().split("\n")
    assert lines[0].startswith("contributor xdut.xitia.xrf: 400.0 uV rms, 94.1 %")
    assert lines[1].startswith("contributor xdut.xitia.xq6: 100.0 uV rms, 5.9 %")


@pytest.mark.parametrize("text", ["", "onoise_total_rs = abc\n", "onoise_total_rs = nan\n", "vn_out_uv = 3\n"])
def test_garbled_or_empty_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    done = subprocess.run([sys.executable, ROOT / "tools/noise_report.py", path], capture_output=True, text=True)
    assert done.returncode != 0
    assert "contributor" not in done.stdout


def test_missing_log_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "tools/noise_report.py", tmp_path / "none.log"],
                          capture_output=True, text=True)
    assert done.returncode != 0
