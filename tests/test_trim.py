# ----------------------------------------------------------------------------
# test_trim.py   code search figures of bench/trim.py
# ----------------------------------------------------------------------------
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rodotra_model as model  # noqa: E402

_spec = importlib.util.spec_from_file_location("trim", ROOT / "bench/trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)

FREQUENCY = np.logspace(2, 8, 241)


def low_pass(f0, q, frequency=FREQUENCY):
    x = 1j * frequency / f0
    return 1 / (1 + x / q + x**2)


def band_pass(f0, q, gain=1.0, frequency=FREQUENCY):
    x = 1j * frequency / f0
    return -gain * (x / q) / (1 + x / q + x**2)


def rows_from(cutoffs, room=None, q=0.7):
    room = cutoffs if room is None else room
    return {code: {"lowpass_hz": cutoffs[code], "room_hz": room[code], "q": q,
                   "centre_hz": cutoffs[code], "centre_db": 0.0, "one_khz_db": -60.0}
            for code in cutoffs}


def ideal_cutoffs(default_hz=1.91e6):
    units = model.connected_units(model.DEFAULT_CODE)
    return {code: default_hz * units / model.connected_units(code) for code in model.CODES}


# ----------------------------------------------------------------------------
# Code and units
# ----------------------------------------------------------------------------
def test_connected_units_follow_the_zero_bits():
    assert model.connected_units(0) == 29
    assert model.connected_units(8) == 21
    assert model.connected_units(7) == 22
    assert model.connected_units(15) == 14


def test_a_code_outside_four_bits_is_refused():
    for code in (-1, 16):
        with pytest.raises(model.ModelError):
            model.connected_units(code)


def test_code_lines_set_each_bit():
    lines = trim.code_lines(13, 1.8).splitlines()
    assert lines == ["alter vfc3 dc = 1.8", "alter vfc2 dc = 1.8", "alter vfc1 dc = 0", "alter vfc0 dc = 1.8"]


def test_sweep_deck_holds_every_code_at_both_temperatures():
    text = trim.sweep_deck("header.spice", "cells.spice", 1.8)
    for code in model.CODES:
        assert f"wrdata lowpass_{code}.dat" in text
        assert f"wrdata bandpass_{code}.dat" in text
        assert f"wrdata room_{code}.dat" in text
    assert text.index("wrdata lowpass_15.dat") < text.index("option temp=27") < text.index("wrdata room_0.dat")


# ----------------------------------------------------------------------------
# Response measurements
# ----------------------------------------------------------------------------
def test_band_centre_of_a_known_band_pass():
    centre, centre_db, low, high = model.band_centre(FREQUENCY, band_pass(2e6, 1 / math.sqrt(2)))
    assert centre == pytest.approx(2e6, rel=2e-3)
    assert centre_db == pytest.approx(0.0, abs=0.01)
    assert high - low == pytest.approx(2e6 * math.sqrt(2), rel=5e-3)


def test_band_centre_follows_gain_and_q():
    centre, centre_db, low, high = model.band_centre(FREQUENCY, band_pass(1.5e6, 2.0, gain=0.5))
    assert centre == pytest.approx(1.5e6, rel=2e-3)
    assert centre_db == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert centre / (high - low) == pytest.approx(2.0, rel=5e-3)


def test_band_centre_refuses_a_low_pass():
    with pytest.raises(model.ModelError):
        model.band_centre(FREQUENCY, low_pass(2e6, 0.7))


def test_band_centre_refuses_a_garbled_grid():
    with pytest.raises(model.ModelError):
        model.band_centre(FREQUENCY[::-1], band_pass(2e6, 0.7))
    with pytest.raises(model.ModelError):
        model.band_centre(FREQUENCY[:2], band_pass(2e6, 0.7)[:2])


def test_best_code_picks_the_nearest_cutoff_either_way():
    assert model.best_code({3: 1.9e6, 4: 2.03e6}) == (4, pytest.approx(1.5))
    assert model.best_code({3: 1.97e6, 4: 2.1e6}) == (3, pytest.approx(-1.5))


def test_best_code_needs_a_cutoff():
    with pytest.raises(model.ModelError):
        model.best_code({})


def test_x_load_takes_c1_and_c2_out():
    omega = 2 * math.pi * 1e6
    c1, c2, load = 2.0e-12, 1.9e-12, 100e-15
    vx = 1 / (1 / 27e3 + 1j * omega * (c1 + c2 + load))
    row = {"scale": np.array([1e6]), "vx": np.array([vx]),
           "into_n": np.array([1j * omega * c1 * vx]), "into_o": np.array([1j * omega * c2 * vx])}
    assert trim.x_load_ff(row) == pytest.approx(100.0, rel=1e-6)
    swapped = dict(row, into_n=row["into_o"], into_o=row["into_n"])
    assert trim.x_load_ff(swapped) == pytest.approx(100.0, rel=1e-6)


def test_x_load_refuses_a_dead_node():
    row = {"scale": np.array([1e6]), "vx": np.array([0j]), "into_n": np.array([0j]),
           "into_o": np.array([0j])}
    with pytest.raises(trim.TrimError):
        trim.x_load_ff(row)


def test_code_figures_read_cutoff_q_and_centre():
    lowpass, bandpass, room = {}, {}, {}
    for code in model.CODES:
        f0 = 1.5e6 + 0.1e6 * code
        lowpass[code] = {"scale": FREQUENCY, "lowpass": low_pass(f0, 1 / math.sqrt(2)),
                         "otra": band_pass(f0, 0.68)}
        bandpass[code] = {"scale": np.logspace(3, 8, 201), "bandpass": band_pass(1.05 * f0, 0.7, 0.9,
                                                                                np.logspace(3, 8, 201))}
        room[code] = {"scale": FREQUENCY, "lowpass": low_pass(0.98 * f0, 1 / math.sqrt(2))}
    rows = trim.code_figures(lowpass, bandpass, room)
    assert rows[0]["lowpass_hz"] == pytest.approx(1.5e6, rel=3e-3)
    assert rows[15]["lowpass_hz"] == pytest.approx(3.0e6, rel=3e-3)
    assert rows[15]["room_hz"] == pytest.approx(0.98 * 3.0e6, rel=3e-3)
    assert rows[7]["q"] == pytest.approx(0.68, rel=5e-3)
    assert rows[7]["centre_hz"] == pytest.approx(1.05 * 2.2e6, rel=3e-3)
    assert rows[7]["centre_db"] == pytest.approx(20 * math.log10(0.9), abs=0.02)
    expected = 20 * math.log10(abs(band_pass(1.05 * 2.2e6, 0.7, 0.9, np.array([1e3]))[0]))
    assert rows[7]["one_khz_db"] == pytest.approx(expected, abs=0.05)


# ----------------------------------------------------------------------------
# Search figures
# ----------------------------------------------------------------------------
def test_summary_of_ideal_codes():
    figures = trim.summary(rows_from(ideal_cutoffs()))
    assert figures["default_mhz"] == pytest.approx(1.91)
    assert figures["best_code"] == 9
    assert figures["best_error_pct"] == pytest.approx(100 * (1.91 * 21 / 20 / 2 - 1))
    assert figures["range_low_ratio"] == pytest.approx(21 / 29)
    assert figures["range_high_ratio"] == pytest.approx(21 / 14)
    assert figures["step_max_pct"] == pytest.approx(100 / 14)
    assert figures["step_min_pct"] == pytest.approx(100 / 28)
    assert figures["q_min"] == pytest.approx(0.7)


def test_summary_takes_the_room_code_at_the_corner():
    cutoffs = ideal_cutoffs(1.6e6)
    room = ideal_cutoffs(1.91e6)
    figures = trim.summary(rows_from(cutoffs, room))
    assert figures["room_code"] == 9
    assert figures["temp_error_pct"] == pytest.approx(100 * (cutoffs[9] / 2e6 - 1))
    assert figures["best_code"] > figures["room_code"]


def test_summary_finds_the_odd_step_wherever_it_stands():
    for odd in (2, 12):
        cutoffs = {code: 1.5e6 * 1.04**code for code in model.CODES}
        for code in range(odd + 1, 16):
            cutoffs[code] *= 1.02
        figures = trim.summary(rows_from(cutoffs))
        assert figures["step_max_pct"] == pytest.approx(100 * (1.04 * 1.02 - 1))
        assert figures["step_min_pct"] == pytest.approx(4.0)


def test_summary_shows_a_step_backwards():
    cutoffs = {code: 1.5e6 * 1.04**code for code in model.CODES}
    cutoffs[5], cutoffs[6] = cutoffs[6], cutoffs[5]
    assert trim.summary(rows_from(cutoffs))["step_min_pct"] < 0


def test_summary_refuses_a_missing_code():
    cutoffs = ideal_cutoffs()
    del cutoffs[11]
    with pytest.raises(trim.TrimError):
        trim.summary(rows_from(cutoffs))


def test_main_needs_signoff():
    assert trim.main({}) == 1
