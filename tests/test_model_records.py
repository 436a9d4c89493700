import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_records  # noqa: E402


def log(rows):
    return "".join(f"trim {a:.4f} {b:.4f} {c}\n" for a, b, c in rows)


ROWS = [(-86.6, -10.0, "000000"), (-69.6, 2.3, "000010"), (-52.7, -0.5, "001010"), (-35.7, 0.7, "010001"),
        (-18.7, 1.1, "011000"), (-1.8, 1.8, "011111"), (15.2, -3.2, "100110"), (32.2, 1.7, "101101"),
        (49.2, 1.9, "110100"), (66.1, 0.0, "111100"), (83.1, 10.0, "111111")]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_trimmed_offset_inside_the_reach_in_either_order(order):
    summary, rows = model_records.trim_summary(log(ROWS[::order]))
    assert summary["worst_mv"] == pytest.approx(3.2)
    assert summary["worst_untrimmed_mv"] == pytest.approx(15.2)
    assert summary["inside"] == 9
    assert summary["reach_low_mv"] == pytest.approx(-69.6)
    assert summary["reach_high_mv"] == pytest.approx(66.1)


def test_a_short_or_garbled_record_fails():
    with pytest.raises(model_records.RecordError):
        model_records.trim_summary(log(ROWS[:5]))
    with pytest.raises(model_records.RecordError):
        model_records.trim_summary(log(ROWS).replace("trim", "trim:"))


def test_a_record_with_every_code_at_an_end_fails():
    rows = [(float(k), 10.0, "000000") for k in range(10)] + [(11.0, -10.0, "111111")]
    with pytest.raises(model_records.RecordError):
        model_records.trim_summary(log(rows))


SUMMARY = ("model ss_hot: chain_bw_ghz=18.5, bw_ghz=18.39, bw_error_pct=0.5978, cursor_error_pct=1.252, "
           "thermal_shelf_db=1.112, thermal_tau_ns=11.35, eye_pct=93.99\n"
           "row model_bandwidth, met on the schematic: 0.5978 % (at most 10) at ss_hot\n")


def test_bench_figures_come_from_the_corners_summary_line():
    found = model_records.bench_figures(SUMMARY, "ss_hot")
    assert found == {"bw_error_pct": 0.5978, "cursor_error_pct": 1.252, "eye_pct": 93.99,
                     "thermal_shelf_db": 1.112, "thermal_tau_ns": 11.35}


@pytest.mark.parametrize("log", [SUMMARY.replace("cursor_error_pct=1.252, ", ""),
                                 SUMMARY.replace("eye_pct=93.99", "eye_pct=nan?"),
                                 SUMMARY.replace("eye_pct=93.99", "eye_pct=nan"),
                                 SUMMARY.replace("model ss_hot:", "model tt:")],
                         ids=["missing", "garbled", "nan", "other_corner"])
def test_bench_figures_missing_or_garbled_fail(log):
    with pytest.raises(model_records.RecordError):
        model_records.bench_figures(log, "ss_hot")
