import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import probes  # noqa: E402

CELLS = ROOT / "tests/cases/probe_cells.spice"


def generate(tmp_path, nodes="na nb nc vdd 0", cells=CELLS):
    stress, currents = tmp_path / "stress.spice", tmp_path / "currents.spice"
    done = subprocess.run([sys.executable, ROOT / "tools/probes.py", "--cells", cells, "--top", "top",
                           "--nodes", nodes, "--stress", stress, "--currents", currents,
                           "--resistors", tmp_path / "resistors.spice"],
                          capture_output=True, text=True)
    return done, stress, currents


def test_vce_is_collector_minus_emitter_and_vbc_base_minus_collector(tmp_path):
    done, stress, _ = generate(tmp_path)
    assert done.returncode == 0
    text = stress.read_text()
    assert "let probe = vecmax(v(na) - v(nc))" in text
    assert "let probe = vecmax(v(nb) - v(na))" in text
    assert "lv_worst: xdut.xsw" in text


def test_an_extracted_netlist_given_first_replaces_the_schematic(tmp_path):
    extracted = tmp_path / "stage.spice"
    extracted.write_text(".subckt stage c b e gnd\nX7 c b e gnd npn13g2 nx=1\nX8 gnd gnd gnd gnd npn13g2 nx=1\n.ends\n")
    cells = probes.subcircuits([extracted, CELLS])
    assert [name for name, _, _, _ in cells["stage"][1]] == ["X7", "X8"]
    devices = list(probes.flatten(cells, "top", "xdut", dict(zip(cells["top"][0], "na nb nc vdd 0".split()))))
    assert ("npn", "xdut.xdrawn.X7", {"c": "na", "b": "nb", "e": "nc"}) in devices


def test_every_unit_is_probed_with_nothing_drawn(tmp_path):
    _, _, currents = generate(tmp_path)
    assert currents.read_text().count("print ic_") == 6


def test_wrong_port_count_fails(tmp_path):
    done, stress, _ = generate(tmp_path, nodes="na nb")
    assert done.returncode != 0
    assert not stress.exists()


def test_missing_top_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "tools/probes.py", "--cells", CELLS, "--top", "nosuch",
                           "--nodes", "a", "--stress", tmp_path / "s", "--currents", tmp_path / "c"],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_rppd_limit_follows_the_width():
    assert probes.resistor_limit("rppd", {"w": "2u", "l": "5u"}, "x") == pytest.approx(2.4e-3)
    assert probes.resistor_limit("rppd", {"w": "0.5e-6"}, "x") == pytest.approx(0.6e-3)


def test_rsil_limit_counts_the_contacts_of_its_head():
    # 4 um: (4 - 0.14 + 0.18) / 0.34 gives 11 contacts; 1 um gives 3; the narrowest gives one
    assert probes.resistor_limit("rsil", {"w": "4u"}, "x") == pytest.approx(3.3e-3)
    assert probes.resistor_limit("rsil", {"w": "1u"}, "x") == pytest.approx(0.9e-3)
    assert probes.resistor_limit("rsil", {"w": "0.5u"}, "x") == pytest.approx(0.3e-3)


@pytest.mark.parametrize("settings", [{"l": "2u"}, {"w": "wide"}, {"w": "1u", "m": "2"}])
def test_resistor_without_a_usable_width_fails(settings):
    with pytest.raises(ValueError):
        probes.resistor_limit("rppd", settings, "xdut.xr")


def test_resistor_probe_divides_by_the_device_resistance_and_limit(tmp_path):
    done, _, _ = generate(tmp_path)
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "resistors.spice").read_text()
    assert "let probe = vecmax(abs(v(vdd) - v(na))) / @n.xdut.xload.nr1[r_dc] / 0.0024" in text
    assert "@n.xdut.xsense.nr1[r_dc] / 0.0033" in text
    # a dummy with both ends on one net carries nothing
    assert "xdummy" not in text
    assert "print res_ratio_max" in text


def test_resistor_probe_without_resistors_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt top a b c vdd gnd\nxq a b c gnd npn13G2 Nx=1\n.ends top\n")
    done, _, _ = generate(tmp_path, cells=cells)
    assert done.returncode != 0
