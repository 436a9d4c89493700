import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import thermal_hold  # noqa: E402

CELLS = ROOT / "tests" / "cases" / "thermal_cells.spice"


def run(tmp_path, *extra, cells=CELLS, nodes="in out vcc 0"):
    output = tmp_path / "hold.spice"
    code = thermal_hold.main(["--cells", str(cells), "--top", "top", "--nodes", nodes,
                              "--output", str(output), *extra])
    return code, output


def test_every_npn_gets_one_hold_on_its_own_thermal_node(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    lines = [line for line in output.read_text().splitlines() if not line.startswith("*")]
    assert lines == ["chold_xp_xq1 xdut.xp.xq1.t 0 1",
                     "chold_xp_xq2 xdut.xp.xq2.t 0 1",
                     "chold_xq3 xdut.xq3.t 0 1"]


def test_missing_cells_file_fails(tmp_path):
    code, output = run(tmp_path, cells=tmp_path / "absent.spice")
    assert code != 0
    assert not output.exists()


def test_wrong_port_count_fails(tmp_path):
    code, output = run(tmp_path, nodes="in out vcc")
    assert code != 0
    assert not output.exists()


def test_a_top_without_npn_fails(tmp_path):
    cells = tmp_path / "mos_only.spice"
    cells.write_text(".subckt top in out vcc gnd\nxm1 out in gnd gnd sg13_lv_nmos w=1u l=0.13u\n.ends top\n")
    code, output = run(tmp_path, cells=cells)
    assert code != 0
    assert not output.exists()
