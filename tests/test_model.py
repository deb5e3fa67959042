# ----------------------------------------------------------------------------
# test_model.py   measurements, fits and equations of the model
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import rodotra_model as model  # noqa: E402

KT = model.BOLTZMANN * (27 + model.KELVIN)


def ideal_parameters(**changes):
    """A filter with a near-ideal OTRA and buffers, 2 MHz by the formula."""
    unit = 28.1e3
    p = model.Parameters(
        r1_ohm=2 * unit, r2_ohm=unit, c1_fixed_f=2e-12, c2_fixed_f=2e-12, source_ohm=1e-3,
        rm_ohm=1e15, rm_poles_hz=[complex(-1e3)], rin_ohm=1e-2, ro_ohm=1e-2,
        unit_ohm=unit, buffer_gain=1.0,
        noise_hz=list(np.logspace(3, 6.3, 67)), unit_noise_v=[math.sqrt(4 * KT * unit)] * 67,
        otra_noise_a=[1e-30] * 67, otra_stage_noise_a=[1e-30] * 67, buffer_noise_v=[1e-30] * 67)
    for name, value in changes.items():
        setattr(p, name, value)
    return p


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------
TABLE = """\
 frequency       rm              rm              vo_dm
 1.0e+02  3.0e+00 -4.0e+00  5.0e-01
 2.0e+02  1.0e+00  2.0e+00 -5.0e-01
"""


def test_table_pairs_complex_columns():
    table = model.read_table(TABLE, ["rm", "vo_dm"])
    assert list(table["scale"]) == [100.0, 200.0]
    assert table["rm"][0] == 3 - 4j
    assert table["rm"][1] == 1 + 2j
    assert list(table["vo_dm"]) == [0.5, -0.5]


@pytest.mark.parametrize("text, message", [
    (TABLE.replace("-4.0e+00", "nan"), "not finite"),
    (TABLE.replace("-4.0e+00", "-4.0e+0x"), "not a number"),
    (TABLE.replace(" 5.0e-01\n", "\n"), "do not match"),
    (TABLE.splitlines()[0] + "\n", "no data rows"),
])
def test_garbled_table_fails(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_table(text, ["rm"])


def test_missing_column_fails():
    with pytest.raises(model.ModelError, match="no column zin"):
        model.read_table(TABLE, ["rm", "zin"])


# ----------------------------------------------------------------------------
# Cutoff search
# ----------------------------------------------------------------------------
def butterworth(frequency, cutoff_hz):
    s = 1j * frequency / cutoff_hz
    return 1 / (s * s + math.sqrt(2) * s + 1)


# a Butterworth response is 3.010 dB down at its corner, 3 dB a little below
THREE_DB = (10 ** 0.3 - 1) ** 0.25


def test_cutoff_of_second_order_low_pass():
    frequency = np.logspace(2, 8, 1201)
    assert model.cutoff(frequency, butterworth(frequency, 2e6)) == pytest.approx(2e6 * THREE_DB, rel=1e-4)
    assert model.cutoff(frequency, butterworth(frequency, 1e6)) == pytest.approx(1e6 * THREE_DB, rel=1e-4)


def test_cutoff_is_taken_against_the_100_hz_gain():
    frequency = np.logspace(2, 8, 1201)
    gain = 0.5 * butterworth(frequency, 2e6)
    assert model.cutoff(frequency, gain) == pytest.approx(2e6 * THREE_DB, rel=1e-4)
    assert model.cutoff(frequency, np.abs(gain)) == pytest.approx(2e6 * THREE_DB, rel=1e-4)


@pytest.mark.parametrize("first, second", [(1e6, 3e6), (3e6, 1e6)])
def test_cutoff_takes_the_first_crossing(first, second):
    frequency = np.logspace(2, 8, 601)
    notch = np.ones_like(frequency)
    notch[(frequency > 0.9 * first) & (frequency < 1.1 * first)] = 0.1 if first < second else 0.5
    notch[(frequency > 0.9 * second) & (frequency < 1.1 * second)] = 0.5 if first < second else 0.1
    crossing = model.cutoff(frequency, notch)
    assert 0.85 * min(first, second) < crossing < 0.95 * min(first, second)


@pytest.mark.parametrize("frequency, gain, message", [
    (np.logspace(2, 4, 21), np.ones(21), "never falls"),
    (np.logspace(3, 8, 21), np.ones(21), "does not hold"),
    (np.logspace(8, 2, 21), np.ones(21), "increasing"),
    (np.logspace(2, 8, 21), np.r_[np.ones(20), np.nan], "not finite"),
    (np.logspace(2, 8, 21), np.ones(20), "two frequencies"),
])
def test_bad_cutoff_input_fails(frequency, gain, message):
    with pytest.raises(model.ModelError, match=message):
        model.cutoff(frequency, gain)


def band_pass(frequency, centre_hz, q=1 / math.sqrt(2)):
    s = 1j * frequency / centre_hz
    return -(s / q) / (s * s + s / q + 1)


def test_band_centre_of_second_order_band_pass():
    frequency = np.logspace(3, 8, 2001)
    centre, centre_db, low_hz, high_hz = model.band_centre(frequency, band_pass(frequency, 2e6))
    assert centre == pytest.approx(2e6, rel=1e-4)
    assert centre_db == pytest.approx(0, abs=1e-3)
    # 3 dB down where Q (x - 1/x) = sqrt(10^0.3 - 1), x = f/f0
    spread = math.sqrt(2) * math.sqrt(10 ** 0.3 - 1)
    assert low_hz == pytest.approx(2e6 * (math.sqrt(spread ** 2 + 4) - spread) / 2, rel=1e-4)
    assert high_hz == pytest.approx(2e6 * (math.sqrt(spread ** 2 + 4) + spread) / 2, rel=1e-4)


def test_band_centre_of_a_low_pass_fails():
    frequency = np.logspace(3, 8, 201)
    with pytest.raises(model.ModelError, match="both sides"):
        model.band_centre(frequency, butterworth(frequency, 2e6))


# ----------------------------------------------------------------------------
# Cutoff code
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code, connected", [(0, 29), (1, 28), (2, 27), (4, 25), (8, 21), (9, 20), (15, 14)])
def test_units_follow_the_code(code, connected):
    assert model.connected_units(code) == connected
    assert model.open_units(code) == 29 - connected


@pytest.mark.parametrize("code", [-1, 16, 8.5, "8", None, True])
def test_code_that_is_no_code_fails(code):
    with pytest.raises(model.ModelError, match="whole number from 0 to 15"):
        model.connected_units(code)


@pytest.mark.parametrize("cutoffs, code, error", [
    ({3: 1.90e6, 4: 2.05e6}, 4, 2.5),
    ({3: 1.95e6, 4: 2.10e6}, 3, -2.5),
    ({4: 2.05e6, 3: 1.90e6}, 4, 2.5),
    ({7: 1.90e6, 8: 2.10e6}, 7, -5.0),
])
def test_best_code_is_the_nearest(cutoffs, code, error):
    found, found_error = model.best_code(cutoffs)
    assert found == code
    assert found_error == pytest.approx(error)


def test_best_code_of_nothing_fails():
    with pytest.raises(model.ModelError, match="no cutoff"):
        model.best_code({})


# ----------------------------------------------------------------------------
# Noise integration
# ----------------------------------------------------------------------------
def test_white_noise_integral():
    frequency = np.logspace(3, math.log10(2e6), 67)
    density = np.full(frequency.size, 10e-9)
    expected = 10e-9 * math.sqrt(2e6 - 1e3)
    assert model.integrate_noise(frequency, density) == pytest.approx(expected, rel=1e-9)


def test_flicker_and_sloped_noise_integrals():
    frequency = np.logspace(3, 6, 31)
    flicker = np.sqrt(1e-12 / frequency)
    assert model.integrate_noise(frequency, flicker) == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)
    rising = 1e-9 * frequency / 1e3
    expected = math.sqrt(1e-18 / 1e6 * (1e18 - 1e9) / 3)
    assert model.integrate_noise(frequency, rising) == pytest.approx(expected, rel=1e-9)


def test_partial_band_noise_integral():
    frequency = np.array([1e3, 1e4, 1e5])
    density = np.full(3, 1e-9)
    assert model.integrate_noise(frequency, density, 2e3, 5e4) == pytest.approx(1e-9 * math.sqrt(4.8e4))


@pytest.mark.parametrize("frequency, density, message", [
    ([1e3, 1e4], [1e-9, 0.0], "zero, negative"),
    ([1e3, 1e4], [1e-9, np.nan], "zero, negative"),
    ([1e4, 1e3], [1e-9, 1e-9], "increasing"),
    ([1e3, 1e4, 1e5], [1e-9, 1e-9], "two frequencies"),
])
def test_bad_noise_input_fails(frequency, density, message):
    with pytest.raises(model.ModelError, match=message):
        model.integrate_noise(frequency, density)


def test_noise_band_outside_grid_fails():
    with pytest.raises(model.ModelError, match="outside the grid"):
        model.integrate_noise([1e3, 1e4], [1e-9, 1e-9], 1e3, 2e4)


# ----------------------------------------------------------------------------
# Harmonic read-out
# ----------------------------------------------------------------------------
def test_harmonics_of_known_waveform():
    phase = 2 * math.pi * 4 * np.arange(4096) / 4096
    wave = 0.7 + 0.2 * np.sin(phase) + 2e-4 * np.cos(3 * phase + 0.3) + 1e-3 * np.sin(2 * phase)
    amplitude = model.harmonics(wave, 4, 3)
    assert amplitude == pytest.approx([0.2, 1e-3, 2e-4], rel=1e-9)
    assert model.hd3_dbc(wave, 4) == pytest.approx(20 * math.log10(1e-3), abs=1e-6)


def test_hd3_follows_the_third_not_the_second():
    phase = 2 * math.pi * np.arange(1024) / 1024
    strong_second = np.sin(phase) + 1e-2 * np.sin(2 * phase) + 1e-4 * np.sin(3 * phase)
    strong_third = np.sin(phase) + 1e-4 * np.sin(2 * phase) + 1e-2 * np.sin(3 * phase)
    assert model.hd3_dbc(strong_second, 1) == pytest.approx(-80, abs=1e-6)
    assert model.hd3_dbc(strong_third, 1) == pytest.approx(-40, abs=1e-6)


def test_resampled_transient_keeps_its_harmonics():
    time = np.sort(np.concatenate([np.linspace(0, 30e-6, 20001), np.random.default_rng(1).uniform(0, 30e-6, 5000)]))
    omega = 2 * math.pi * 200e3
    wave = 0.2 * np.sin(omega * time) + 2e-5 * np.sin(3 * omega * time)
    samples = model.resample_periods(time, wave, 200e3, 4, 1024)
    assert model.hd3_dbc(samples, 4) == pytest.approx(-80, abs=0.05)


@pytest.mark.parametrize("samples, periods, message", [
    (np.ones(1024), 2.5, "whole number"),
    (np.ones(10), 2, "cannot resolve"),
    (np.r_[np.ones(1023), np.nan], 2, "finite"),
])
def test_bad_waveform_fails(samples, periods, message):
    with pytest.raises(model.ModelError, match=message):
        model.harmonics(samples, periods)


def test_short_transient_fails():
    with pytest.raises(model.ModelError, match="fewer than 10 periods"):
        model.resample_periods(np.linspace(0, 20e-6, 100), np.zeros(100), 200e3, 10, 64)


# ----------------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------------
def test_dominant_pole_fit():
    frequency = np.logspace(2, 7, 101)
    response = -2e9 / (1 + 1j * frequency / 1.5e3)
    dc, pole = model.fit_dominant_pole(frequency, response, 1e5, 1e6)
    assert dc == pytest.approx(2e9, rel=1e-9)
    assert pole == pytest.approx(1.5e3, rel=1e-6)


def test_dominant_pole_too_close_fails():
    frequency = np.logspace(2, 7, 101)
    with pytest.raises(model.ModelError, match="too close"):
        model.fit_dominant_pole(frequency, 1 / (1 + 1j * frequency / 1e5), 1e5, 1e6)


def test_pole_zero_fit_recovers_known_roots():
    frequency = np.logspace(5, math.log10(3e8), 120)
    zeros = [-25e6, 430e6]
    poles = [-30e6, -90e6, complex(-230e6, 360e6), complex(-230e6, -360e6)]
    response = model.pole_zero_response(frequency, 1.0, zeros, poles)
    found_zeros, found_poles, error = model.fit_pole_zero(frequency, response, 2, 4)
    assert error < 1e-6
    assert sorted(found_zeros, key=lambda root: root.real) == pytest.approx(zeros, rel=1e-5)
    assert sorted(found_poles, key=lambda root: (root.real, root.imag)) == pytest.approx(
        sorted(poles, key=lambda root: (root.real, root.imag)), rel=1e-5)


def test_pole_zero_fit_refuses_unstable_response():
    frequency = np.logspace(5, 8, 60)
    response = model.pole_zero_response(frequency, 1.0, [], [20e6, -60e6])
    with pytest.raises(model.ModelError, match="right half plane"):
        model.fit_pole_zero(frequency, response, 0, 2)


def test_stable_fit_keeps_the_order_of_least_error():
    frequency = np.logspace(5, math.log10(3e8), 120)
    zeros = [-25e6, 430e6, -600e6]
    poles = [-30e6, -90e6, complex(-230e6, 360e6), complex(-230e6, -360e6)]
    response = model.pole_zero_response(frequency, 1.0, zeros, poles)
    exact = model.fit_pole_zero_stable(frequency, response, ((2, 3), (3, 4)))
    assert len(exact[0]) == 3 and len(exact[1]) == 4
    assert exact[2] < 1e-6
    reversed_order = model.fit_pole_zero_stable(frequency, response, ((3, 4), (2, 3)))
    assert len(reversed_order[1]) == 4
    coarse = model.fit_pole_zero(frequency, response, 2, 3)
    assert coarse[2] > exact[2]


def test_stable_fit_skips_an_order_that_cannot_run():
    frequency = np.logspace(5, 8, 12)
    response = model.pole_zero_response(frequency, 1.0, [], [-20e6, -60e6])
    zeros, poles, error = model.fit_pole_zero_stable(frequency, response, ((4, 4), (0, 2)))
    assert len(zeros) == 0 and len(poles) == 2
    assert error < 1e-6


def test_stable_fit_refuses_when_every_order_is_unstable():
    frequency = np.logspace(5, 8, 60)
    response = model.pole_zero_response(frequency, 1.0, [], [20e6, -60e6])
    with pytest.raises(model.ModelError, match="no order gave a stable fit"):
        model.fit_pole_zero_stable(frequency, response, ((0, 2), (1, 2)))


def test_pole_zero_fit_refuses_zero_response():
    frequency = np.logspace(5, 8, 60)
    with pytest.raises(model.ModelError, match="zero or not finite"):
        model.fit_pole_zero(frequency, np.zeros(60), 1, 2)


def test_shunt_fit():
    frequency = np.logspace(3, 8, 51)
    impedance = 4.3e3 / (1 + 2j * math.pi * frequency * 4.3e3 * 0.6e-12)
    resistance, capacitance = model.fit_shunt(frequency, impedance, 1e3, 1e8)
    assert resistance == pytest.approx(4.3e3, rel=1e-9)
    assert capacitance == pytest.approx(0.6e-12, rel=1e-9)
    with pytest.raises(model.ModelError, match="not positive"):
        model.fit_shunt(frequency, -impedance.conj(), 1e3, 1e8)


def test_capacitance_fit():
    frequency = np.logspace(3, 7, 41)
    admittance = 1e-9 + 2j * math.pi * frequency * 38e-15
    assert model.fit_capacitance(frequency, admittance, 1e5, 3e6) == pytest.approx(38e-15, rel=1e-9)
    with pytest.raises(model.ModelError, match="fewer than two"):
        model.fit_capacitance(frequency, admittance, 1e8, 1e9)


def test_polynomial_terms():
    x = np.linspace(-0.2, 0.3, 41)
    y = 0.01 + 0.999 * x + 0.2 * x ** 2 - 0.004 * x ** 3 + 0.5 * x ** 5
    gain, terms = model.fit_odd_terms(x, y)
    assert gain == pytest.approx(0.999, rel=1e-9)
    assert terms == pytest.approx([-0.004 / 0.999, 0.5 / 0.999], rel=1e-6)
    value, even = model.fit_even_terms(x, 11e-9 * (1 + 0.2 * x ** 2 + 4 * x ** 4 + 600 * x ** 6 + 0.3 * x))
    assert value == pytest.approx(11e-9, rel=1e-9)
    assert even == pytest.approx([0.2, 4, 600], rel=1e-5)
    with pytest.raises(model.ModelError, match="too few points"):
        model.fit_odd_terms(x[:5], y[:5])
    with pytest.raises(model.ModelError, match="does not move"):
        model.fit_odd_terms(np.zeros(20), y[:20])


def synthetic_sweep(offset_current, rm, cubic, feedback=100e6):
    """Driven current, output and input voltage of a known OTRA."""
    own = np.linspace(-4e-10, 4e-10, 81) + offset_current / 2
    ideal = -rm * (own - offset_current / 2)
    output = ideal + cubic * ideal ** 3
    input_voltage = 4e3 * own
    return own - (output - input_voltage) / feedback, output, input_voltage


@pytest.mark.parametrize("offset_current", [3e-11, -3e-11])
def test_transfer_curve_fit(offset_current):
    current, output, input_voltage = synthetic_sweep(offset_current, 1.2e9, -0.75)
    offset, rm, terms = model.fit_transfer_curve(current, output, input_voltage, 100e6)
    assert offset == pytest.approx(offset_current, rel=1e-6)
    assert rm == pytest.approx(1.2e9, rel=1e-6)
    assert terms[0] == pytest.approx(-0.75, rel=1e-4)


def test_transfer_curve_that_does_not_balance_fails():
    current, output, input_voltage = synthetic_sweep(0, 1.2e9, 0)
    with pytest.raises(model.ModelError, match="does not balance"):
        model.fit_transfer_curve(current, output - 0.6, input_voltage, 100e6)


def test_transfer_curve_with_rising_output_fails():
    current, output, input_voltage = synthetic_sweep(0, -1.2e9, 0)
    with pytest.raises(model.ModelError, match="rises"):
        model.fit_transfer_curve(current, output, input_voltage, 100e6)


def test_noise_split_recovers_both_parts():
    frequency = np.logspace(3, 6, 7)
    cells, stages = 4e-12 * np.ones(7), 5e-12 * np.sqrt(1e3 / frequency)
    input_admittance = 1 / 4.3e3 + 2j * math.pi * frequency * 0.6e-12
    shunt = 1 / 4e3
    open_density = np.sqrt(cells ** 2 + stages ** 2)
    shunted_density = np.sqrt(cells ** 2 + stages ** 2 * np.abs(1 + shunt / input_admittance) ** 2)
    found_cells, found_stages = model.split_input_noise(open_density, shunted_density, shunt, input_admittance)
    assert found_cells == pytest.approx(cells, rel=1e-9)
    assert found_stages == pytest.approx(stages, rel=1e-9)
    with pytest.raises(model.ModelError, match="do not fit"):
        model.split_input_noise(shunted_density, open_density, shunt, input_admittance)


def network_admittance(r1, r2, c1, c2, shunts):
    frequency = np.array([1e3, 2e6])
    matrices = []
    for f in frequency:
        s = 2j * math.pi * f
        y = np.zeros((4, 4), complex)
        for a, b, value in ((0, 1, 1 / r2), (2, 3, 1 / r1), (1, 2, s * c1), (1, 3, s * c2)):
            y[a, a] += value
            y[b, b] += value
            y[a, b] -= value
            y[b, a] -= value
        for node, capacitance in zip((1, 2, 3), shunts):
            y[node, node] += s * capacitance
        matrices.append(y)
    return frequency, np.array(matrices)


def test_network_elements():
    frequency, admittance = network_admittance(54e3, 27e3, 2.0e-12, 2.1e-12, (25e-15, 49e-15, 48e-15))
    elements = model.network_elements(frequency, admittance)
    assert elements["r1_ohm"] == pytest.approx(54e3)
    assert elements["r2_ohm"] == pytest.approx(27e3)
    assert elements["c1_f"] == pytest.approx(2.0e-12)
    assert elements["c2_f"] == pytest.approx(2.1e-12)
    assert elements["x_shunt_f"] == pytest.approx(25e-15)
    assert elements["n_shunt_f"] == pytest.approx(49e-15)
    assert elements["o_shunt_f"] == pytest.approx(48e-15)


def test_network_with_stray_coupling_fails():
    frequency, admittance = network_admittance(54e3, 27e3, 2e-12, 2e-12, (25e-15, 49e-15, 48e-15))
    admittance[:, 0, 2] = admittance[:, 2, 0] = -1 / 27e3
    with pytest.raises(model.ModelError, match="pin and n are coupled"):
        model.network_elements(frequency, admittance)


def test_network_with_missing_capacitor_fails():
    frequency, admittance = network_admittance(54e3, 27e3, 2e-12, 0.0, (25e-15, 49e-15, 48e-15))
    with pytest.raises(model.ModelError, match="c2_f"):
        model.network_elements(frequency, admittance)


CODE_NETWORK = dict(c1_fixed_f=1.35e-12, c2_fixed_f=1.40e-12, unit_f=90e-15, x_shunt_f=24e-15,
                    open_unit_f=2.5e-15, n_shunt_f=60e-15, o_shunt_f=61e-15, bottom_unit_f=6e-15)


@pytest.mark.parametrize("code, c1, c2, x, n, o", [
    (0, 2.70e-12, 2.75e-12, 24e-15, 150e-15, 151e-15),
    (1, 2.61e-12, 2.66e-12, 29e-15, 144e-15, 145e-15),
    (8, 1.98e-12, 2.03e-12, 64e-15, 102e-15, 103e-15),
    (15, 1.35e-12, 1.40e-12, 99e-15, 60e-15, 61e-15),
])
def test_network_at_code(code, c1, c2, x, n, o):
    network = model.network_at(model.Parameters(**CODE_NETWORK), code)
    assert network == pytest.approx({"c1_f": c1, "c2_f": c2, "x_shunt_f": x, "n_shunt_f": n, "o_shunt_f": o},
                                    rel=1e-12)


def measured_network(codes, **changes):
    p = model.Parameters(**{**CODE_NETWORK, **changes})
    return {code: {"r1_ohm": 54e3, "r2_ohm": 27e3, **model.network_at(p, code)} for code in codes}


@pytest.mark.parametrize("codes", [(0, 8, 15), (0, 15), (15, 3)])
def test_code_network_fit_recovers_the_lines(codes):
    fitted, error = model.fit_code_network(measured_network(codes))
    assert fitted == pytest.approx(CODE_NETWORK, rel=1e-9)
    assert error < 1e-9


def test_code_network_fit_reports_a_bent_line():
    elements = measured_network((0, 8, 15))
    elements[8]["x_shunt_f"] *= 1.03
    _, error = model.fit_code_network(elements)
    assert 0.005 < error < 0.03


def test_code_network_with_swapped_codes_fails():
    elements = measured_network((0, 8, 15))
    elements[0], elements[15] = elements[15], elements[0]
    with pytest.raises(model.ModelError, match="unit is .* not positive"):
        model.fit_code_network(elements)


def test_code_network_with_unloading_open_units_fails():
    with pytest.raises(model.ModelError, match="open_unit_f is .* negative"):
        model.fit_code_network(measured_network((0, 8, 15), open_unit_f=-1e-15))


@pytest.mark.parametrize("change, message", [
    (lambda elements: [elements.pop(code) for code in (0, 8)], "fewer than two distinct"),
    (lambda elements: elements[8].update(c2_f=math.nan), "missing or not finite"),
    (lambda elements: elements[8].pop("x_shunt_f"), "no x_shunt_f"),
    (lambda elements: elements.update({16: elements[15]}), "whole number from 0 to 15"),
])
def test_garbled_code_network_fails(change, message):
    elements = measured_network((0, 8, 15))
    change(elements)
    with pytest.raises(model.ModelError, match=message):
        model.fit_code_network(elements)


def test_shared_slope():
    counts = [0, 7, 15]
    intercepts, slope = model.shared_slope(counts, [[1 + 2 * k for k in counts], [5 + 2 * k for k in counts]])
    assert intercepts == pytest.approx([1, 5])
    assert slope == pytest.approx(2)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------
def test_ideal_otra_gives_the_textbook_cutoff():
    p = ideal_parameters()
    expected = 1 / (p.r2_ohm * 2 * math.pi * math.sqrt(2) * p.c1_fixed_f) * THREE_DB
    assert model.model_cutoff(p) == pytest.approx(expected, rel=1e-4)
    assert model.dc_gain_db(p) == pytest.approx(0, abs=1e-6)


def test_unequal_feedback_resistor_moves_the_cutoff():
    equal = ideal_parameters(r1_ohm=28.1e3)
    # Q = 0.5, two poles at 1/(R C), 3 dB down where (1 + x^2)^2 = 10^0.3
    formula = 1 / (2 * math.pi * 28.1e3 * 2e-12) * math.sqrt(10 ** 0.15 - 1)
    assert model.model_cutoff(equal) == pytest.approx(formula, rel=1e-4)


def textbook_cutoff(p, capacitance):
    return 1 / (p.r2_ohm * 2 * math.pi * math.sqrt(2) * capacitance) * THREE_DB


@pytest.mark.parametrize("code, units", [(0, 30), (1, 29), (8, 22), (15, 15)])
def test_cutoff_follows_the_connected_units(code, units):
    p = ideal_parameters(c1_fixed_f=1.5e-12, c2_fixed_f=1.5e-12, unit_f=100e-15)
    assert model.model_cutoff(p, code) == pytest.approx(textbook_cutoff(p, units * 100e-15), rel=1e-4)


def test_cutoff_spans_two_to_one_over_the_codes():
    p = ideal_parameters(c1_fixed_f=1.5e-12, c2_fixed_f=1.5e-12, unit_f=100e-15)
    cutoffs = model.model_cutoffs(p)
    assert sorted(cutoffs) == list(model.CODES)
    assert cutoffs[15] / cutoffs[0] == pytest.approx(2, rel=1e-4)
    assert all(cutoffs[code + 1] > cutoffs[code] for code in range(15))
    assert model.model_cutoff(p) == cutoffs[model.DEFAULT_CODE]
    assert cutoffs[5] == model.model_cutoff(p, code=5)


def test_open_units_lower_the_cutoff_except_at_code_0():
    clean = ideal_parameters(c1_fixed_f=1.5e-12, c2_fixed_f=1.5e-12, unit_f=100e-15)
    loaded = ideal_parameters(c1_fixed_f=1.5e-12, c2_fixed_f=1.5e-12, unit_f=100e-15, open_unit_f=3e-15)
    assert model.model_cutoff(loaded, 0) == pytest.approx(model.model_cutoff(clean, 0), rel=1e-12)
    assert model.model_cutoff(loaded, 15) < 0.99 * model.model_cutoff(clean, 15)
    drop = [1 - model.model_cutoff(loaded, code) / model.model_cutoff(clean, code) for code in (1, 8, 15)]
    assert drop[0] < drop[1] < drop[2]


def test_cutoff_at_no_code_fails():
    with pytest.raises(model.ModelError, match="whole number"):
        model.model_cutoff(ideal_parameters(), 16)


def test_x_load_lowers_the_cutoff():
    loaded = model.model_cutoff(ideal_parameters(x_shunt_f=100e-15))
    assert loaded < 0.99 * model.model_cutoff(ideal_parameters())


def test_resistor_noise_at_low_frequency():
    p = ideal_parameters()
    density = model.noise_density(p, [1e3])[0]
    # R2 alone reaches x at low frequency; R1's current goes to the OTRA
    assert density == pytest.approx(math.sqrt(2 * 4 * KT * p.r2_ohm), rel=1e-3)


def test_offset_from_offset_current():
    assert model.offset_v(ideal_parameters(offset_current_a=2e-8)) == pytest.approx(2e-8 * 56.2e3)
    assert model.offset_v(ideal_parameters(offset_current_a=-2e-8)) == pytest.approx(-2e-8 * 56.2e3)


def test_hd3_of_a_static_buffer_term():
    p = ideal_parameters(buffer_cubic=[-0.02, 0.0])
    # x carries 0.1 V a half at 1 kHz, and a cubic gives a third of c3 A^2 / 4
    expected = 20 * math.log10(0.02 * 0.1 ** 2 / 4)
    assert model.hd3(p, 0.4, 1e3) == pytest.approx(expected, abs=0.01)
    assert model.hd3(p, 0.2, 1e3) == pytest.approx(expected - 12.04, abs=0.01)


def test_hd3_of_a_level_dependent_buffer_delay():
    p = ideal_parameters(buffer_delay_s=11e-9, buffer_delay_even=[0.4])
    expected = 20 * math.log10(11e-9 * 0.4 * 0.1 ** 2 * 2 * math.pi * 1e3 / 4)
    assert model.hd3(p, 0.4, 1e3) == pytest.approx(expected, abs=0.01)


def test_linear_filter_has_no_hd3():
    assert model.hd3(ideal_parameters()) < -250


def test_parameters_round_trip():
    p = ideal_parameters(rm_zeros_hz=[complex(-25e6, 0)], buffer_poles_hz=[complex(-20e6, 30e6)],
                         **CODE_NETWORK)
    again = model.Parameters.from_json(p.to_json())
    assert again == p
    again.check()


def test_parameters_with_unknown_name_fail():
    text = ideal_parameters().to_json().replace('"corner"', '"corners"')
    with pytest.raises(model.ModelError, match="unknown names: corners"):
        model.Parameters.from_json(text)


def test_parameters_without_resistor_fail():
    with pytest.raises(model.ModelError, match="r1_ohm"):
        ideal_parameters(r1_ohm=0.0).check()


@pytest.mark.parametrize("name, value", [("c1_fixed_f", 0.0), ("c2_fixed_f", math.nan),
                                         ("unit_f", -1e-15), ("open_unit_f", -1e-15),
                                         ("bottom_unit_f", math.inf)])
def test_parameters_with_bad_network_fail(name, value):
    with pytest.raises(model.ModelError, match=name):
        ideal_parameters(**{name: value}).check()
