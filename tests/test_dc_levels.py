import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import dc_levels  # noqa: E402

LEVELS = ("supply_v in_v t_v headroom_v tap_drop_v q6_collector_v converter_emitter_v converter_collector_v "
          "buffer_base_v buffer_collector_v output_v supply_ma").split()


def write_run(spec, corner, level=1.0, extremes=None):
    """Run logs of one corner: every level printed as `level`, stress extremes from `extremes`."""
    extremes = extremes or {}
    folder = spec / "levels" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {level:.10e}\n" for name in LEVELS))
    for supply in dc_levels.SUPPLIES:
        folder = spec / "stress" / f"{corner}_vdd_{supply}"
        folder.mkdir(parents=True)
        lines = []
        for name in ("vce_max_v", "vbc_max_v", "lv_max_v"):
            for value in extremes.get((supply, name), [1.0]):
                lines.append(f"{name} = {value:.10e}")
        (folder / "run.log").write_text("\n".join(lines) + "\n")


def cells_of(text, title):
    lines = text.splitlines()
    start = lines.index(f"   * - {title}")
    return [line.split("- ", 1)[1] for line in lines[start + 1:start + 1 + len(dc_levels.CORNERS)]]


def test_levels_land_in_their_corner_columns(tmp_path):
    for index, corner in enumerate(dc_levels.CORNERS):
        write_run(tmp_path, corner, level=0.5 + index)
    text = dc_levels.table(tmp_path)
    assert cells_of(text, "T") == ["0.500", "1.500", "2.500", "3.500", "4.500"]
    assert cells_of(text, "Current from VCC (mA)")[0] == "0.5"


@pytest.mark.parametrize("high_supply_first", [True, False])
def test_vbc_takes_the_worst_print_of_both_supplies_in_either_order(tmp_path, high_supply_first):
    worse, better = [0.2, 0.61, 0.3], [0.4, 0.1]
    extremes = {("2.625", "vbc_max_v"): worse if high_supply_first else better,
                ("2.375", "vbc_max_v"): better if high_supply_first else worse,
                ("2.625", "vce_max_v"): [1.21, 1.45], ("2.375", "vce_max_v"): [1.33]}
    for corner in dc_levels.CORNERS:
        write_run(tmp_path, corner, extremes=extremes)
    text = dc_levels.table(tmp_path)
    assert cells_of(text, "Largest forward Vbc, both supplies")[0] == "0.610"
    # each supply's Vce row keeps to its own supply
    assert cells_of(text, "Largest Vce at 2.625 V, three codes")[0] == "1.450"
    assert cells_of(text, "Largest Vce at 2.375 V, three codes")[0] == "1.330"


def test_missing_corner_fails(tmp_path):
    for corner in dc_levels.CORNERS[:-1]:
        write_run(tmp_path, corner)
    with pytest.raises(dc_levels.LevelsError):
        dc_levels.table(tmp_path)


def test_missing_figure_fails(tmp_path):
    for corner in dc_levels.CORNERS:
        write_run(tmp_path, corner)
    log = tmp_path / "levels" / "tt" / "run.log"
    log.write_text(log.read_text().replace("tap_drop_v", "tap_v"))
    with pytest.raises(dc_levels.LevelsError):
        dc_levels.table(tmp_path)


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_value_fails(tmp_path, value):
    for corner in dc_levels.CORNERS:
        write_run(tmp_path, corner)
    log = tmp_path / "stress" / "ff_hot_vdd_2.625" / "run.log"
    log.write_text(log.read_text() + f"vce_max_v = {value}\n")
    with pytest.raises(dc_levels.LevelsError):
        dc_levels.table(tmp_path)


def test_table_goes_between_the_markers_only():
    document = f"Levels\n\n{dc_levels.BEGIN}\n\nold\n\n{dc_levels.END}\n\nText.\n"
    placed = dc_levels.place(document, ".. list-table::\n")
    assert placed == f"Levels\n\n{dc_levels.BEGIN}\n\n.. list-table::\n\n{dc_levels.END}\n\nText.\n"
    with pytest.raises(dc_levels.LevelsError):
        dc_levels.place("no markers\n", "x\n")
