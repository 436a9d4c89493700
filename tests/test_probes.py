import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import probes  # noqa: E402

CELLS = ROOT / "tests/cases/probe_cells.spice"


def generate(tmp_path, nodes="na nb nc vdd 0"):
    stress, currents = tmp_path / "stress.spice", tmp_path / "currents.spice"
    done = subprocess.run([sys.executable, ROOT / "tools/probes.py", "--cells", CELLS, "--top", "top",
                           "--nodes", nodes, "--stress", stress, "--currents", currents],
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
    assert [name for name, _, _ in cells["stage"][1]] == ["X7", "X8"]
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
