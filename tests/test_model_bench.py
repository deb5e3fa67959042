# ----------------------------------------------------------------------------
# test_model_bench.py   half network, printed levels and figures of the bench
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import model_bench as bench  # noqa: E402

TOP = (ROOT / "circuit/rodotra.sp").read_text()


# ----------------------------------------------------------------------------
# Half network
# ----------------------------------------------------------------------------
def test_half_network_of_the_top_cell():
    lines = bench.half_network(TOP).splitlines()
    assert lines[0] == ".subckt half_network inp xp n voa vss"
    assert lines[-1] == ".ends half_network"
    names = sorted(line.split()[0] for line in lines[1:-1])
    assert names == sorted(["xr2p", "xr1pa", "xr1pb", "xc1p", "xc2p", "cw_xp", "cw_n", "cw_voa"])


def test_half_network_follows_a_redrawn_r1():
    text = TOP.replace("xr1pa   voa   r1pm  vss  res_unit\n", "").replace(
        "xr1pb   r1pm  n     vss  res_unit", "xr1pb   voa   n     vss  res_unit")
    names = [line.split()[0] for line in bench.half_network(text).splitlines()[1:-1]]
    assert "xr1pa" not in names
    assert "xr1pb" in names


def test_half_network_without_x_fails():
    text = TOP.replace(" xp ", " xq ").replace(" xp\n", " xq\n")
    with pytest.raises(bench.BenchError, match="no passive element of the half reaches net"):
        bench.half_network(text)


def test_half_network_with_shared_inner_net_fails():
    text = TOP.replace("cw_vob  vob   vss  40f", "cw_vob  vob   r1pm  40f")
    with pytest.raises(bench.BenchError, match="inner net"):
        bench.half_network(text)


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------
LEVELS = "".join(f"level {0.7 + 0.025 * k:g} {1.1e-8 + 1e-11 * k:g} {3.8e-14:g}\n" for k in range(17))


def test_level_sweep():
    level, delay, capacitance = bench.level_sweep("noise\n" + LEVELS + "done\n")
    assert level[0] == pytest.approx(0.7)
    assert level[-1] == pytest.approx(1.1)
    assert np.all(np.diff(delay) > 0)
    assert capacitance == pytest.approx(np.full(17, 3.8e-14))


@pytest.mark.parametrize("log, message", [
    (LEVELS.replace("level 0.7 ", "level 0.7x "), "garbled"),
    ("".join(LEVELS.splitlines(True)[:16]), "printed 16 buffer levels"),
    (LEVELS.replace("level 0.7 ", "level 0.7 1 "), "of three values"),
])
def test_bad_level_sweep_fails(log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.level_sweep(log)


def test_printed_value():
    assert bench.printed("x\noffset_v = -1.5e-06\n", "offset_v") == -1.5e-6
    with pytest.raises(bench.BenchError, match="printed 0 values"):
        bench.printed("offset = 1\n", "offset_v")
    with pytest.raises(bench.BenchError, match="printed 2 values"):
        bench.printed("offset_v = 1\noffset_v = 2\n", "offset_v")


def test_missing_table_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="wrote no filter_ac.dat"):
        bench.table(tmp_path, "filter_ac.dat", ("gain",))


def test_bench_outside_signoff_fails(capsys):
    assert bench.main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
