# ----------------------------------------------------------------------------
# test_paired_wiring.py   wiring sums of runs/paired_wiring.py
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("paired_wiring", ROOT / "runs/paired_wiring.py")
paired_wiring = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(paired_wiring)

PAIRS = "".join("Cw%d %s vss 1f\nCx%d %s vss 1f\n" % (i, a, i, b)
                for i, (a, b) in enumerate(paired_wiring.PAIRS))


def write(tmp_path, text):
    path = tmp_path / "otra_core.spice"
    path.write_text("* otra_core\n.subckt otra_core n p\n" + text + ".ends\n")
    return str(path)


def test_sums_every_capacitor_on_a_net(tmp_path):
    caps = paired_wiring.wiring(write(tmp_path, "C1 g1 vss 2.5e-15\nC2 g1 top 0.5f\nX1 g1 n vss nfet\n"))
    assert caps["g1"] == pytest.approx(3.0e-15)
    assert caps["top"] == pytest.approx(0.5e-15)


def test_capacitor_between_a_pair_counts_for_both(tmp_path):
    caps = paired_wiring.wiring(write(tmp_path, "C1 g1 g2 4f\n"))
    assert caps["g1"] == pytest.approx(4e-15)
    assert caps["g2"] == pytest.approx(4e-15)


def test_prints_the_pair_difference(tmp_path, capsys):
    paired_wiring.main(write(tmp_path, PAIRS + "C9 g1 vss 1f\n"))
    line = [l for l in capsys.readouterr().out.splitlines() if l.startswith("g1")][0]
    assert line.split() == ["g1", "2.00", "g2", "1.00", "+66.7%"]


def test_missing_pair_fails(tmp_path):
    with pytest.raises(paired_wiring.NetlistError):
        paired_wiring.main(write(tmp_path, "C1 g1 vss 1f\n"))


def test_unreadable_capacitor_fails(tmp_path):
    with pytest.raises(paired_wiring.NetlistError):
        paired_wiring.wiring(write(tmp_path, "C1 g1 vss\n"))
    with pytest.raises(paired_wiring.NetlistError):
        paired_wiring.wiring(write(tmp_path, "C1 g1 vss lots\n"))


def test_netlist_without_capacitors_fails(tmp_path):
    with pytest.raises(paired_wiring.NetlistError):
        paired_wiring.wiring(write(tmp_path, "X1 g1 n vss nfet\n"))
