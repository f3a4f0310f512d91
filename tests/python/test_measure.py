# ============================================================================
#  test_measure.py       measurements on resonances with known answers
# ============================================================================

import math

import numpy as np
import pytest

from qtank import measure
from qtank.measure import MeasurementError

GRID = np.arange(1800e6, 2200e6 + 1.0, 1e6)


def bandpass(freq, f0, q):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2.0 * np.pi * f0
    return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def bandpass_db(freq, f0, q):
    return 20.0 * math.log10(abs(bandpass(freq, f0, q)))


RESONANCES = [(1950e6, 24.0), (1944e6, 18.0), (1950.37e6, 24.0), (1957.6e6, 30.0)]


# ----------------------------------------------------------------------------
#  Frequency response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("f0, q", RESONANCES)
def test_peak_found_between_grid_points(f0, q):
    assert measure.peak(GRID, bandpass(GRID, f0, q)) == pytest.approx(f0, abs=0.2e6)


@pytest.mark.parametrize("f0, q", RESONANCES)
def test_loaded_q_within_two_percent(f0, q):
    assert measure.loaded_q(GRID, bandpass(GRID, f0, q)) == pytest.approx(q, rel=0.02)


@pytest.mark.parametrize("f0, q", RESONANCES)
def test_rejection_against_closed_form(f0, q):
    expected = bandpass_db(1950e6, f0, q) - bandpass_db(2110e6, f0, q)
    assert measure.rejection_db(GRID, bandpass(GRID, f0, q)) == pytest.approx(expected, abs=0.05)


def test_rejection_hand_values():
    # peak moved toward the stop band: Q 18 at +10 MHz, Q 24 at +10 MHz, Q 27 at +4 MHz
    assert measure.rejection_db(GRID, bandpass(GRID, 1960e6, 18.0)) == pytest.approx(8.9, abs=0.05)
    assert measure.rejection_db(GRID, bandpass(GRID, 1960e6, 24.0)) == pytest.approx(11.1, abs=0.05)
    assert measure.rejection_db(GRID, bandpass(GRID, 1954e6, 27.0)) == pytest.approx(12.6, abs=0.05)


def test_rejection_sign_follows_the_bands():
    h = bandpass(GRID, 2110e6, 24.0)
    assert measure.rejection_db(GRID, h) < -8.0


@pytest.mark.parametrize("at", [1950e6, 1957.5e6, 2110e6, 2033.3e6])
def test_gain_at_frequency(at):
    h = 3.0 * bandpass(GRID, 1944e6, 18.0)
    expected = 20.0 * math.log10(3.0) + bandpass_db(at, 1944e6, 18.0)
    assert measure.gain_db(GRID, h, at) == pytest.approx(expected, abs=0.01)


def test_gain_of_real_response():
    assert measure.gain_db([1.0, 2.0, 3.0], [0.1, 1.0, 10.0], 2.0) == pytest.approx(0.0)


def test_peak_at_sweep_end_raises():
    low = np.arange(1800e6, 1940e6, 1e6)
    with pytest.raises(MeasurementError, match="sweep end"):
        measure.peak(low, bandpass(low, 1950e6, 24.0))


def test_q_edge_outside_sweep_raises():
    narrow = np.arange(1930e6, 1970e6, 1e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.loaded_q(narrow, bandpass(narrow, 1950e6, 24.0))


def test_gain_outside_sweep_raises():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.gain_db(GRID, bandpass(GRID, 1950e6, 24.0), 2300e6)
    short = np.arange(1800e6, 2100e6, 1e6)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.rejection_db(short, bandpass(short, 1950e6, 24.0))


@pytest.mark.parametrize("function", [
    lambda f, h: measure.peak(f, h),
    lambda f, h: measure.loaded_q(f, h),
    lambda f, h: measure.rejection_db(f, h),
    lambda f, h: measure.gain_db(f, h, 1950e6),
    lambda f, h: measure.zero_crossing(f, h),
])
def test_bad_sweeps_raise(function):
    h = bandpass(GRID, 1950e6, 24.0)
    unsorted = GRID.copy()
    unsorted[[100, 101]] = unsorted[[101, 100]]
    broken = h.copy()
    broken[50] = np.nan
    for freq, response in [
        ([], []),
        (None, None),
        (GRID[:1], h[:1]),
        (unsorted, h),
        (GRID, broken),
        (GRID, h[:-1]),
        (GRID, np.vstack((h, h))),
        (["a", "b", "c"], h[:3]),
    ]:
        with pytest.raises(MeasurementError):
            function(freq, response)


# ----------------------------------------------------------------------------
#  Zero crossing of the tank admittance
# ----------------------------------------------------------------------------

def tank_admittance(freq, conductance, f0, inductance=3e-9):
    w = 2.0 * np.pi * np.asarray(freq)
    capacitance = 1.0 / ((2.0 * np.pi * f0) ** 2 * inductance)
    return conductance + 1j * (w * capacitance - 1.0 / (w * inductance))


@pytest.mark.parametrize("conductance", [1.13e-3, -0.026e-3, 0.0])
def test_zero_crossing_of_parallel_tank(conductance):
    f, g = measure.zero_crossing(GRID, tank_admittance(GRID, conductance, 1953.4e6))
    assert f == pytest.approx(1953.4e6, abs=0.05e6)
    assert g == pytest.approx(conductance, abs=1e-9)


def test_zero_crossing_downward_and_sloped_conductance():
    y = -np.conj(tank_admittance(GRID, 0.0, 1947.2e6)) + (GRID - 1947.2e6) * 1e-12
    f, g = measure.zero_crossing(GRID, y)
    assert f == pytest.approx(1947.2e6, abs=0.05e6)
    assert g == pytest.approx(0.0, abs=1e-6)


def test_zero_crossing_takes_the_one_nearest_the_middle():
    # crossings at 1850, 2000 and 2150 MHz, the sweep centre at 2000 MHz
    y = 1e-3 - 1j * np.sin(2.0 * np.pi * (GRID - 1850e6) / 300e6)
    f, g = measure.zero_crossing(GRID, y)
    assert f == pytest.approx(2000e6, abs=0.05e6)
    assert g == pytest.approx(1e-3)


def test_zero_crossing_without_sign_change_raises():
    with pytest.raises(MeasurementError, match="never changes sign"):
        measure.zero_crossing(GRID, tank_admittance(GRID, 1e-3, 2500e6))


# ----------------------------------------------------------------------------
#  Compression
# ----------------------------------------------------------------------------

def cubic_sweep(a1, a3, pin_dbm):
    amplitude = np.sqrt(2.0 * 100.0 * 1e-3 * 10.0 ** (pin_dbm / 10.0))
    output = a1 * amplitude - 0.75 * a3 * amplitude ** 3
    return 10.0 * np.log10(output ** 2 / (2.0 * 100.0) / 1e-3)


@pytest.mark.parametrize("a1, a3", [(2.0, 4.0), (1.4, 0.5)])
def test_cubic_compression_point(a1, a3):
    pin = np.arange(-30.0, 8.0, 0.5)
    amplitude = math.sqrt(4.0 / 3.0 * a1 / a3 * (1.0 - 10.0 ** (-1.0 / 20.0)))
    expected = measure.dbm(a1 * amplitude * 10.0 ** (-1.0 / 20.0))
    assert measure.compression_point(pin, cubic_sweep(a1, a3, pin)) == pytest.approx(
        expected, abs=0.05)


def test_compression_hand_value():
    # flat gain of 10 dB, then 0.5 dB less every 1 dB of input from 0 dBm
    pin = np.arange(-10.0, 6.0, 1.0)
    pout = pin + 10.0 - np.clip(pin, 0.0, None) * 0.5
    assert measure.compression_point(pin, pout) == pytest.approx(2.0 + 9.0)


def test_linear_amplifier_never_compresses():
    pin = np.arange(-30.0, 0.0, 1.0)
    with pytest.raises(MeasurementError, match="never 1 dB"):
        measure.compression_point(pin, pin + 6.0)


def test_compression_bad_sweeps_raise():
    pin = np.arange(-30.0, 8.0, 0.5)
    pout = cubic_sweep(2.0, 4.0, pin)
    for bad_pin, bad_pout in [
        (pin[::-1], pout[::-1]),
        ([], []),
        (pin[:3], pout[:3]),
        (pin, pout[:-2]),
        (pin, np.where(pin > 0.0, np.nan, pout)),
    ]:
        with pytest.raises(MeasurementError):
            measure.compression_point(bad_pin, bad_pout)


# ----------------------------------------------------------------------------
#  Transient tones
# ----------------------------------------------------------------------------

def uneven_time(stop, seed=7):
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(2.2 * stop / 11e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_tone_amplitude_with_ripple_and_offset():
    time = uneven_time(120e-9)
    wave = (0.8 * np.sin(2 * np.pi * 1950e6 * time + 0.3)
            + 0.02 * np.sin(2 * np.pi * 100e6 * time) + 0.45)
    assert measure.tone_amplitude(time, wave, 1950e6, 10e-9, 110e-9) == pytest.approx(
        0.8, rel=1e-5)


def test_tone_amplitude_picks_the_named_tone():
    time = uneven_time(120e-9)
    wave = 0.3 * np.cos(2 * np.pi * 1950e6 * time) + 0.1 * np.cos(2 * np.pi * 2110e6 * time)
    assert measure.tone_amplitude(time, wave, 2110e6, 10e-9, 110e-9) == pytest.approx(
        0.1, rel=1e-3)
    assert measure.tone_amplitude(time, wave, 1950e6, 10e-9, 110e-9) == pytest.approx(
        0.3, rel=1e-3)


def test_envelope_decay():
    time = uneven_time(60e-9)
    wave = np.exp(-time / 20e-9) * np.sin(2 * np.pi * 1950e6 * time) + 0.01
    decay = measure.envelope_decay_db(time, wave, 1950e6, (0.0, 10e-9), (40e-9, 50e-9))
    assert decay == pytest.approx(20.0 * math.log10(math.exp(2.0)), abs=0.05)
    rising = np.exp(time / 40e-9) * np.sin(2 * np.pi * 1950e6 * time)
    growth = measure.envelope_decay_db(time, rising, 1950e6, (0.0, 10e-9), (40e-9, 50e-9))
    assert growth == pytest.approx(-20.0 * math.log10(math.exp(1.0)), abs=0.05)


def test_tone_bad_input_raises():
    time = uneven_time(60e-9)
    wave = np.sin(2 * np.pi * 1950e6 * time)
    coarse = np.arange(0.0, 60e-9, 1e-9)
    for arguments in [
        (time, wave, 1950e6, 50e-9, 70e-9),
        (time, wave, 1950e6, 20e-9, 10e-9),
        (time, wave, 1950e6, 10e-9, 10.1e-9),
        (time, wave, -1.0, 10e-9, 20e-9),
        (time[::-1], wave, 1950e6, 10e-9, 20e-9),
        (time, wave[:-1], 1950e6, 10e-9, 20e-9),
        ([], [], 1950e6, 10e-9, 20e-9),
        (coarse, np.sin(2 * np.pi * 1950e6 * coarse), 1950e6, 10e-9, 20e-9),
    ]:
        with pytest.raises(MeasurementError):
            measure.tone_amplitude(*arguments)
    with pytest.raises(MeasurementError, match="window"):
        measure.envelope_decay_db(time, wave, 1950e6, 10e-9, (40e-9, 50e-9))


@pytest.mark.parametrize("start", [0.0, 13.7e-9])
def test_tone_phasor_against_known_tones(start):
    time = uneven_time(60e-9)
    cosine = (0.3 * np.cos(2 * np.pi * 1950e6 * time + 0.7)
              + 0.02 * np.sin(2 * np.pi * 100e6 * time) + 0.45)
    phasor = measure.tone_phasor(time, cosine, 1950e6, start, start + 20 / 1950e6)
    assert phasor == pytest.approx(0.3 * np.exp(0.7j), abs=2e-4)
    sine = 1.5e-3 * np.sin(2 * np.pi * 1950e6 * time)
    phasor = measure.tone_phasor(time, sine, 1950e6, start, start + 16 / 1950e6)
    assert phasor == pytest.approx(-1.5e-3j, abs=1e-8)


def test_tone_phasor_gives_conductance_and_susceptance():
    # 2 mA into 1.1 mS in parallel with +0.4 mS of susceptance
    time = uneven_time(60e-9)
    admittance = 1.1e-3 + 0.4e-3j
    omega = 2 * np.pi * 1950e6
    voltage = np.real(2e-3 / admittance * np.exp(1j * omega * time))
    current = 2e-3 * np.cos(omega * time)
    ratio = (measure.tone_phasor(time, current, 1950e6, 20e-9, 20e-9 + 16 / 1950e6)
             / measure.tone_phasor(time, voltage, 1950e6, 20e-9, 20e-9 + 16 / 1950e6))
    assert ratio.real == pytest.approx(1.1e-3, rel=1e-4)
    assert ratio.imag == pytest.approx(0.4e-3, rel=1e-3)


def test_tone_phasor_bad_input_raises():
    time = uneven_time(60e-9)
    wave = np.sin(2 * np.pi * 1950e6 * time)
    for arguments in [
        (time, wave, 1950e6, 50e-9, 70e-9),
        (time, wave, 1950e6, 20e-9, 10e-9),
        (time, wave, 1950e6, 10e-9, 10.1e-9),
        (time[::-1], wave, 1950e6, 10e-9, 20e-9),
        (time, wave[:-1], 1950e6, 10e-9, 20e-9),
        (time, np.where(time > 15e-9, np.nan, wave), 1950e6, 10e-9, 20e-9),
        (None, None, 1950e6, 10e-9, 20e-9),
    ]:
        with pytest.raises(MeasurementError):
            measure.tone_phasor(*arguments)


# ----------------------------------------------------------------------------
#  Rise with amplitude
# ----------------------------------------------------------------------------

SWINGS = np.array([0.010, 0.060, 0.110, 0.170, 0.240, 0.300, 0.380])


def square_law(swing, small=1.075e-3, slope=2.5e-3):
    return small + slope * np.asarray(swing) ** 2


def test_rise_point_of_square_law():
    # 12.2 % over the value at 10 mV, so V^2 = 0.122 (1.075e-3 + 2.5e-7) / 2.5e-3 + 1e-4
    expected = math.sqrt(0.122 * (1.075e-3 + 2.5e-7) / 2.5e-3 + 1e-4)
    assert expected == pytest.approx(0.2292, abs=1e-4)
    assert measure.rise_point(SWINGS, square_law(SWINGS), 0.122) == pytest.approx(
        expected, rel=1e-9)
    coarse = SWINGS[[0, 3, 6]]
    assert measure.rise_point(coarse, square_law(coarse), 0.122) == pytest.approx(
        expected, rel=1e-9)


def test_rise_point_takes_the_first_crossing():
    # 10 % is first passed between 60 and 110 mV, halfway in V^2, and again above 170 mV
    conductance = np.array([1.0, 1.05, 1.15, 1.08, 1.30, 1.5, 1.7]) * 1e-3
    expected = math.sqrt(0.060 ** 2 + 0.5 * (0.110 ** 2 - 0.060 ** 2))
    assert measure.rise_point(SWINGS, conductance, 0.10) == pytest.approx(expected, rel=1e-9)


def test_value_at_amplitude():
    loss = 4.55 + 6.0 * SWINGS ** 2
    assert measure.at_amplitude(SWINGS, loss, 0.2292) == pytest.approx(
        4.55 + 6.0 * 0.2292 ** 2, abs=1e-3)
    assert measure.at_amplitude(SWINGS, loss, 0.380) == pytest.approx(4.55 + 6.0 * 0.380 ** 2)
    assert measure.at_amplitude(SWINGS, loss, 0.004) == pytest.approx(4.55 + 6.0 * 0.010 ** 2)
    with pytest.raises(MeasurementError, match="above the last"):
        measure.at_amplitude(SWINGS, loss, 0.400)


def test_square_fit_over_the_points_below_the_limit():
    conductance = square_law(SWINGS)
    conductance[-2:] *= 1.3
    small, slope = measure.square_fit(SWINGS, conductance, 0.2292)
    assert small == pytest.approx(1.075e-3, rel=1e-9)
    assert slope == pytest.approx(2.5e-3, rel=1e-9)
    assert measure.square_fit(SWINGS, conductance, 0.380)[1] > 3.0e-3


def test_rise_bad_input_raises():
    conductance = square_law(SWINGS)
    for swings, values in [
        ([], []),
        (None, None),
        (SWINGS[:1], conductance[:1]),
        (SWINGS[::-1], conductance[::-1]),
        (SWINGS, conductance[:-1]),
        (SWINGS, np.where(SWINGS > 0.2, np.nan, conductance)),
        (SWINGS - 0.010, conductance),
        (SWINGS, -conductance),
        (SWINGS, 2.3e-3 - conductance),
        (SWINGS, ["a"] * SWINGS.size),
    ]:
        with pytest.raises(MeasurementError):
            measure.rise_point(swings, values, 0.122)
    with pytest.raises(MeasurementError, match="never"):
        measure.rise_point(SWINGS[:3], conductance[:3], 0.122)
    for rise in [0.0, -0.122, float("nan"), "one dB"]:
        with pytest.raises(MeasurementError):
            measure.rise_point(SWINGS, conductance, rise)
    with pytest.raises(MeasurementError, match="at least 2"):
        measure.square_fit(SWINGS, conductance, 0.050)
    for at in [0.0, -0.1, float("nan"), None]:
        with pytest.raises(MeasurementError):
            measure.at_amplitude(SWINGS, conductance, at)


# ----------------------------------------------------------------------------
#  Worst over back-off codes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    results = [(37, {"rejection_db": 9.4, "gain_db": 7.1}),
               (38, {"rejection_db": 8.6, "gain_db": 7.9}),
               (39, {"rejection_db": 10.2, "gain_db": 6.8})]
    table = dict(results[::order])
    assert measure.worst(table, "rejection_db") == (8.6, 38)
    assert measure.worst(table, "gain_db") == (6.8, 39)
    assert measure.worst(table, "rejection_db", pick=max) == (10.2, 39)
    sequence = [figures for _, figures in results[::order]]
    assert measure.worst(sequence, "gain_db", pick=max) == (7.9, 1)


def test_worst_bad_input_raises():
    for values, key, pick in [
        ({}, "gain_db", min),
        ([], "gain_db", min),
        ({37: {"gain_db": 7.0}, 38: {}}, "gain_db", min),
        ({37: {"gain_db": 7.0}, 38: {"gain_db": float("nan")}}, "gain_db", min),
        ({37: {"gain_db": 7.0}, 38: {"gain_db": "high"}}, "gain_db", min),
        ({37: {"gain_db": 7.0}}, "gain_db", sorted),
        (None, "gain_db", min),
    ]:
        with pytest.raises(MeasurementError):
            measure.worst(values, key, pick)


# ----------------------------------------------------------------------------
#  Noise figure, supply rejection, power
# ----------------------------------------------------------------------------

def test_noise_figure_hand_values():
    # 4kTR of 100 ohm is 1.6016e-18 V^2/Hz at 290 K and 1.6576e-18 V^2/Hz at 300.15 K
    assert measure.noise_figure_db(4.0e-9, 100.0, temp_c=27.0) == pytest.approx(9.9805, abs=1e-3)
    source = math.sqrt(1.657607e-18)
    assert measure.noise_figure_db(source * math.sqrt(2.0), temp_c=27.0) == pytest.approx(
        3.0856, abs=1e-3)
    assert measure.noise_figure_db(4.0e-9, 200.0, temp_c=27.0) == pytest.approx(6.9549, abs=1e-3)
    assert measure.noise_figure_db(4.0e-9, 100.0, temp_c=-40.0) == pytest.approx(
        10.0802, abs=1e-3)


def source_noise(temp_c, source_ohm=100.0):
    return 4.0 * measure.BOLTZMANN * (temp_c + measure.KELVIN) * source_ohm


@pytest.mark.parametrize("temp_c", [85.0, -40.0])
@pytest.mark.parametrize("factor", [1.0, 1.5, 4.0, 20.0])
def test_noise_figure_takes_source_at_290_kelvin(temp_c, factor):
    # added noise of (F - 1) times the source at 290 K, on top of the source at temp_c
    added = (factor - 1.0) * source_noise(290.0 - measure.KELVIN)
    density = math.sqrt(source_noise(temp_c) + added)
    assert measure.noise_figure_db(density, 100.0, temp_c=temp_c) == pytest.approx(
        10.0 * math.log10(factor), abs=1e-6)


def test_noise_figure_hot_and_cold_hand_values():
    # F = 4 at 85 C and at -40 C, where the source at temp_c would read 5.35 dB and 6.75 dB
    density_hot = math.sqrt(1.977918e-18 + 3.0 * 1.601553e-18)
    density_cold = math.sqrt(1.287593e-18 + 3.0 * 1.601553e-18)
    assert measure.noise_figure_db(density_hot, temp_c=85.0) == pytest.approx(6.0206, abs=1e-3)
    assert measure.noise_figure_db(density_cold, temp_c=-40.0) == pytest.approx(6.0206, abs=1e-3)


def test_noise_figure_at_290_kelvin():
    # the two references agree here, so a doubled source reads 3 dB
    density = math.sqrt(2.0 * 1.601553e-18)
    assert measure.noise_figure_db(density, temp_c=16.85) == pytest.approx(3.0103, abs=1e-3)


def test_noise_figure_bad_input_raises():
    for density, source in [(1.0e-9, 100.0), (0.0, 100.0), (float("nan"), 100.0),
                            (4e-9, 0.0), (4e-9, -100.0), ("noise", 100.0), (None, 100.0)]:
        with pytest.raises(MeasurementError):
            measure.noise_figure_db(density, source, temp_c=27.0)
    with pytest.raises(TypeError):
        measure.noise_figure_db(4e-9, 100.0)

    # above the source at 27 C and at 290 K, below it at 85 C
    assert measure.noise_figure_db(1.35e-9, 100.0, temp_c=27.0) > 0.0
    with pytest.raises(MeasurementError):
        measure.noise_figure_db(1.35e-9, 100.0, temp_c=85.0)

    for temp_c in [float("nan"), float("inf"), "hot", None, -300.0]:
        with pytest.raises(MeasurementError):
            measure.noise_figure_db(4e-9, 100.0, temp_c=temp_c)


def test_psrr_hand_values():
    assert measure.psrr_db(0.02, 2e-4) == pytest.approx(40.0)
    assert measure.psrr_db(0.02 + 0j, 1e-4 - 1e-4j) == pytest.approx(43.0103, abs=1e-4)
    assert measure.psrr_db(0.02j, 0.2) == pytest.approx(-20.0)


def test_psrr_bad_input_raises():
    for supply, output in [(0.02, 0.0), (0.0, 1e-4), (float("inf"), 1e-4), (0.02, None),
                           ("ripple", 1e-4)]:
        with pytest.raises(MeasurementError):
            measure.psrr_db(supply, output)


def test_dbm_hand_values():
    assert measure.dbm(math.sqrt(0.2)) == pytest.approx(0.0, abs=1e-12)
    assert measure.dbm(1.0) == pytest.approx(6.9897, abs=1e-4)
    assert measure.dbm(1.0, load_ohm=50.0) == pytest.approx(10.0, abs=1e-4)
    # -6 dBm into 100 ohm is 0.224 V peak across the pair
    assert measure.dbm(0.2239) == pytest.approx(-6.0, abs=0.01)


def test_dbm_bad_input_raises():
    for amplitude, load in [(0.0, 100.0), (-1.0, 100.0), (float("nan"), 100.0), (1.0, 0.0),
                            (None, 100.0)]:
        with pytest.raises(MeasurementError):
            measure.dbm(amplitude, load)


# ----------------------------------------------------------------------------
#  Compression shares
# ----------------------------------------------------------------------------

def _drive(input_v, tank_v, output_v):
    return {"input": input_v, "tank": tank_v, "output": output_v}


def test_compression_shares_hand_values():
    # front end falls 0.8 dB, of which the conductance rise takes 0.6 dB;
    # the buffer falls 0.2 dB
    front, cell, buffer = 0.8, 0.6, 0.2
    small = _drive(0.004, 0.004 * 4.0, 0.004 * 4.0 * 0.7)
    tank_large = 0.1 * 4.0 * 10 ** (-front / 20)
    large = _drive(0.1, tank_large, tank_large * 0.7 * 10 ** (-buffer / 20))
    shares = measure.compression_shares(small, large, 1.0e-3, 1.0e-3 * 10 ** (cell / 20))
    assert shares["total"] == pytest.approx(1.0, abs=1e-9)
    assert shares["cell"] == pytest.approx(0.6, abs=1e-9)
    assert shares["gm"] == pytest.approx(0.2, abs=1e-9)
    assert shares["buffer"] == pytest.approx(0.2, abs=1e-9)


def test_compression_shares_swapped_drives_change_sign():
    small = _drive(0.004, 0.016, 0.0112)
    large = _drive(0.1, 0.36, 0.24)
    forward = measure.compression_shares(small, large, 1.0e-3, 1.2e-3)
    backward = measure.compression_shares(large, small, 1.2e-3, 1.0e-3)
    for key in ("total", "cell", "gm", "buffer"):
        assert backward[key] == pytest.approx(-forward[key], abs=1e-9)
    assert forward["buffer"] == pytest.approx(20 * math.log10((0.0112 / 0.016) / (0.24 / 0.36)))


def test_compression_shares_bad_input_raises():
    good = _drive(0.004, 0.016, 0.0112)
    for broken in ({"input": 0.004, "tank": 0.016}, _drive(0.004, 0.0, 0.0112),
                   _drive(0.004, float("nan"), 0.0112), None):
        with pytest.raises(measure.MeasurementError):
            measure.compression_shares(good, broken, 1.0e-3, 1.1e-3)
    for conductance in (0.0, -1.0e-3, float("inf")):
        with pytest.raises(measure.MeasurementError):
            measure.compression_shares(good, good, 1.0e-3, conductance)


# ----------------------------------------------------------------------------
#  DAC nonlinearity
# ----------------------------------------------------------------------------

def test_dnl_of_ideal_and_bent_dac():
    ideal = 5e-6 * np.arange(64)
    assert measure.largest_dnl(ideal) == pytest.approx(0.0, abs=1e-12)
    # bit 0 at a quarter of its weight, as a starved LSB switch gives
    bent = 5e-6 * np.array([(code & ~1) + 0.25 * (code & 1) for code in range(64)])
    lsb = bent[-1] / 63
    assert measure.largest_dnl(bent) == pytest.approx(
        max(abs(0.25 * 5e-6 / lsb - 1), abs(1.75 * 5e-6 / lsb - 1)), rel=1e-9)


def test_dnl_of_a_falling_step_exceeds_one():
    current = 5e-6 * np.arange(64.0)
    current[32] = current[31] - 1e-6
    assert measure.largest_dnl(current) > 1.0
    assert measure.largest_dnl(current[::-1] * -1 + current[-1]) > 1.0


def test_dnl_bad_input_raises():
    for broken in ([], [1e-6, 2e-6], [0.0, 1e-6, float("nan")], [[0.0, 1e-6, 2e-6]], "abc",
                   [3e-6, 2e-6, 1e-6], [1e-6, 1e-6, 1e-6]):
        with pytest.raises(measure.MeasurementError):
            measure.largest_dnl(broken)


# ----------------------------------------------------------------------------
#  Signed Q and settling
# ----------------------------------------------------------------------------

def test_signed_q_takes_the_sign_of_the_conductance():
    assert measure.signed_q(22.0, 1.1e-3) == 22.0
    assert measure.signed_q(22.0, -0.3e-3) == -22.0


@pytest.mark.parametrize("quality, conductance", [(0.0, 1e-3), (-5.0, 1e-3), (20.0, 0.0), ("x", 1e-3), (20.0, math.nan)])
def test_signed_q_bad_input_raises(quality, conductance):
    with pytest.raises(measure.MeasurementError):
        measure.signed_q(quality, conductance)


def settling_wave(tau, ripple=0.02, offset=0.0):
    """A current that starts at 1 us, rises to 10 uA with time constant tau,
    and carries a 100 MHz ripple of the given share."""
    time = np.arange(0.0, 3e-6, 0.25e-9)
    rise = 1.0 - np.exp(-np.clip(time - 1e-6, 0.0, None) / tau)
    return time, 10e-6 * (rise * (1.0 + offset) + ripple * np.sin(2 * np.pi * 100e6 * time))


@pytest.mark.parametrize("tau", [50e-9, 100e-9])
def test_settling_of_an_exponential(tau):
    time, wave = settling_wave(tau)
    error, ripple, settle = measure.settling(time, wave, 10e-6, 1e-6, 10e-9, 0.02, 100e-9)
    assert error < 1e-3
    assert ripple == pytest.approx(4.0, rel=0.02)
    # a 2 % band is reached after ln(50) time constants, less half the average
    assert settle == pytest.approx(tau * math.log(50), abs=8e-9)


def test_settling_reads_a_final_error_and_no_time_inside_the_band():
    time, wave = settling_wave(1e-9, ripple=0.0, offset=0.01)
    error, ripple, settle = measure.settling(time, wave, 10e-6, 1e-6, 10e-9, 0.02, 100e-9)
    assert error == pytest.approx(1.0, rel=1e-3)
    assert ripple == pytest.approx(0.0, abs=1e-9)
    assert settle < 10e-9


def test_settling_never_reached_runs_to_the_end():
    time, wave = settling_wave(1e-9, ripple=0.0, offset=-0.05)
    error, _, settle = measure.settling(time, wave, 10e-6, 1e-6, 10e-9, 0.02, 100e-9)
    assert error == pytest.approx(5.0, rel=1e-3)
    assert settle > 1.9e-6


def test_settling_bad_input_raises():
    time, wave = settling_wave(50e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settling(time, wave[:-1], 10e-6, 1e-6, 10e-9, 0.02, 100e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settling(time, wave, 0.0, 1e-6, 10e-9, 0.02, 100e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settling(time, wave, 10e-6, 2.99e-6, 10e-9, 0.02, 100e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settling(time[::-1], wave, 10e-6, 1e-6, 10e-9, 0.02, 100e-9)
    wave[5] = math.nan
    with pytest.raises(measure.MeasurementError):
        measure.settling(time, wave, 10e-6, 1e-6, 10e-9, 0.02, 100e-9)
