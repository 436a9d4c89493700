import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def run_probe(tmp_path, source, node="n"):
    deck = tmp_path / "probe.sp"
    deck.write_text(f"""* ringing probe test
.include {ROOT / 'bench/ringing_probe.spice'}
{source}
xprobe {node} out ringing_probe
.control
tran 0.1p 2n 0 0.2p
let level = abs(v(out))
meas tran peak max level from=1n to=2n
echo "peak_mv = $&peak"
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=tmp_path)
    found = re.search(r"^peak_mv = (\S+)$", done.stdout, re.M)
    return done, float(found.group(1)) * 1e3 if found else None


def test_ringing_near_48_ghz_passes_almost_whole(tmp_path):
    # two sections at tau = 16 ps: (w tau)^2 / (1 + (w tau)^2) = 0.959 at 48 GHz
    _, peak = run_probe(tmp_path, "vn n 0 sin(1.2 10m 48e9)")
    assert peak == pytest.approx(9.59, rel=0.03)


def test_a_1_ghz_tone_is_held_to_one_percent(tmp_path):
    # one section alone would pass 10 %, and no filter all of it
    _, peak = run_probe(tmp_path, "vn n 0 sin(1.2 10m 1e9)")
    assert peak == pytest.approx(0.10, rel=0.1)


def test_a_floating_node_gives_no_figure(tmp_path):
    done, peak = run_probe(tmp_path, "vn n 0 dc 1", node="nosuch")
    assert peak is None or done.returncode != 0
