# ============================================================================
#  test_model.py         model fits and card on known tanks
# ============================================================================

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from qtank import bench, measure, model
from qtank.measure import MeasurementError

FREQ = np.linspace(1.7e9, 2.3e9, 61)
TANK = {"l": 3.0e-9, "r": 5.3, "c": 2.2e-12, "g": 0.4e-3}


def known_admittance(**changes):
    values = {**TANK, **changes}
    return model.tank_admittance(2 * math.pi * FREQ, values["l"], values["r"], values["c"], values["g"])


def full_card(**changes):
    values = {name: 0.0 for name in model.PARAMETERS}
    values |= {"tune": 15, "qcode": 16, "gm": 5e-3, "l": 3e-9, "r_coil": 5.0, "c_fixed": 1.8e-12,
               "a_open": 0.8, "r_out": 35.0}
    return model.Card(values | changes)


# ----------------------------------------------------------------------------
#  Tank fit
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [{}, {"r": 2.0, "g": 1.5e-3}, {"c": 2.6e-12, "l": 2.8e-9}])
def test_tank_fit_returns_known_elements(changes):
    fitted = model.fit_tank(FREQ, known_admittance(**changes))
    expected = {**TANK, **changes}
    for name in ("l", "r", "c"):
        assert fitted[name] == pytest.approx(expected[name], rel=1e-4)
    assert fitted["g"] == pytest.approx(expected["g"], abs=1e-7)


def test_tank_fit_tells_coil_loss_from_parallel_loss():
    coil = model.fit_tank(FREQ, known_admittance(r=8.0, g=0.0))
    parallel = model.fit_tank(FREQ, known_admittance(r=0.5, g=2.5e-3))
    assert coil["r"] > 4 * parallel["r"]
    assert parallel["g"] > 2e-3 > coil["g"]


def test_tank_fit_needs_one_resonance():
    with pytest.raises(MeasurementError, match="crosses zero"):
        model.fit_tank(FREQ, known_admittance(c=0.5e-12))


@pytest.mark.parametrize("freq, admittance", [
    (FREQ[:5], known_admittance()[:5]),
    (FREQ, known_admittance()[:-1]),
    (FREQ[::-1], known_admittance()[::-1]),
    (FREQ, np.where(FREQ > 2e9, np.nan, known_admittance())),
])
def test_tank_fit_refuses_garbled_input(freq, admittance):
    with pytest.raises(MeasurementError):
        model.fit_tank(freq, admittance)


def test_capacitance_at_resonance_inverts_the_coil():
    l, r, freq0 = 3e-9, 5.0, 1.95e9
    c = model.capacitance_at_resonance(freq0, l, r)
    assert model.tank_admittance(2 * math.pi * freq0, l, r, c, 0.0).imag == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        model.capacitance_at_resonance(-1.0, l, r)


# ----------------------------------------------------------------------------
#  Bank and cell fits
# ----------------------------------------------------------------------------

def test_bank_fit_returns_each_bit():
    weights = [21e-15, 44e-15, 90e-15, 185e-15, 370e-15]
    codes = list(range(32))
    values = [1.85e-12 + sum(weight * ((code >> bit) & 1) for bit, weight in enumerate(weights))
              for code in codes]
    fixed, bits, residual = model.bank_fit(codes, values, 5)
    assert fixed == pytest.approx(1.85e-12, rel=1e-9)
    assert bits == pytest.approx(weights, rel=1e-9)
    assert residual < 1e-20


def test_bank_fit_needs_every_bit_to_move():
    with pytest.raises(MeasurementError, match="every bit"):
        model.bank_fit(list(range(0, 32, 2)), [1.0] * 16, 5)


def test_code_polynomial_is_zero_at_code_zero_and_exact_for_a_cubic():
    codes = np.arange(64)
    values = 4e-3 * (codes / 63) - 1.5e-3 * (codes / 63) ** 3
    terms = model.code_polynomial(codes, values, 5)
    assert terms[0] == pytest.approx(4e-3, rel=1e-6)
    assert terms[2] == pytest.approx(-1.5e-3, rel=1e-6)
    assert model.code_polynomial_value(terms, 0) == 0.0
    assert model.code_polynomial_value(terms, 40) == pytest.approx(values[40], rel=1e-9)


def test_code_polynomial_refuses_too_few_points():
    with pytest.raises(MeasurementError):
        model.code_polynomial([1, 2, 3], [1.0, 2.0, 3.0], 5)


# ----------------------------------------------------------------------------
#  Card
# ----------------------------------------------------------------------------

def test_card_round_trip(tmp_path):
    card = full_card(g1=3.1e-3, k_large=0.6)
    path = tmp_path / "fit.model"
    path.write_text("* generated\n" + card.text() + "\n")
    again = model.Card.read(path)
    assert again.values["g1"] == pytest.approx(3.1e-3)
    assert again.values["tune"] == 15
    assert again.text() == card.text()


def test_card_codes_are_integers():
    text = full_card().with_codes(7, 40).text()
    assert "(tune=7 qcode=40 " in text


def test_card_refuses_missing_unknown_and_garbled(tmp_path):
    values = dict(full_card().values)
    del values["gm"]
    with pytest.raises(MeasurementError, match="lacks"):
        model.Card(values).text()
    with pytest.raises(MeasurementError, match="unknown"):
        model.Card({"gain": 1.0})
    with pytest.raises(MeasurementError):
        model.Card(full_card().values | {"l": float("nan")})
    with pytest.raises(MeasurementError, match="missing"):
        model.Card.read(tmp_path / "none.model")
    garbled = tmp_path / "garbled.model"
    garbled.write_text(full_card().text().replace("gm=", "gm"))
    with pytest.raises(MeasurementError, match="cannot read"):
        model.Card.read(garbled)


# ----------------------------------------------------------------------------
#  Third-order stages
# ----------------------------------------------------------------------------

def fundamental_fall(k, amplitude, points=4096):
    """Fundamental of u / (1 + 4/3 k u^2) over A, by direct Fourier sum."""
    phase = 2 * math.pi * np.arange(points) / points
    u = amplitude * np.cos(phase)
    return 2 * np.mean(u / (1 + 4 / 3 * k * u ** 2) * np.cos(phase)) / amplitude


@pytest.mark.parametrize("k, amplitude", [(0.6, 0.3), (1.7, 0.06), (0.75, 1.0), (40.0, 0.5)])
def test_stage_fall_is_the_fundamental_of_the_model_term(k, amplitude):
    assert model.stage_fall(k, amplitude) == pytest.approx(fundamental_fall(k, amplitude), rel=1e-9)


def test_stage_fall_is_one_less_k_a_squared_at_small_swing():
    assert 1 - model.stage_fall(1.7, 0.01) == pytest.approx(1.7e-4, rel=1e-3)
    assert model.stage_fall(0.0, 0.5) == 1.0


@pytest.mark.parametrize("k, levels", [(1.72, [0.004, 0.03, 0.06]), (0.155, [0.02, 0.15, 0.30]),
                                       (0.6, [0.02, 0.3])])
def test_third_order_fit_returns_known_k(k, levels):
    gains = [5.6e-3 * fundamental_fall(k, level) for level in levels]
    fitted, residual = model.third_order_fit(levels, gains)
    assert fitted == pytest.approx(k, rel=1e-6)
    assert residual < 1e-9


def test_third_order_fit_takes_the_fall_relative_to_the_first_point():
    levels = [0.02, 0.15, 0.30]
    fitted, _ = model.third_order_fit(levels, [0.7 * (1 - 0.2 * level ** 2) for level in levels])
    assert fitted == pytest.approx(0.2, rel=0.02)


@pytest.mark.parametrize("levels, gains, message", [
    ([0.02, 0.15, 0.30], [0.69, 0.70, 0.71], "rises"),
    ([0.02], [0.69], "at least 2"),
    ([0.02, 0.15, 0.30], [0.69, 0.68], "at least 2"),
    ([0.15, 0.02, 0.30], [0.69, 0.68, 0.67], "rising"),
    ([0.0, 0.15, 0.30], [0.69, 0.68, 0.67], "rising"),
    ([0.02, 0.15, 0.30], [0.69, float("nan"), 0.67], "finite"),
    ([0.02, 0.15, 0.30], [0.69, -0.68, 0.67], "positive"),
    ([0.02, "x", 0.30], [0.69, 0.68, 0.67], "numbers"),
])
def test_third_order_fit_refuses_garbled_input(levels, gains, message):
    with pytest.raises(MeasurementError, match=message):
        model.third_order_fit(levels, gains)


def test_parameters_follow_the_declarations_of_the_model():
    text = (model.ROOT / "model" / "qtank.va").read_text()
    declared = re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", text, re.M)
    assert tuple(declared) == model.PARAMETERS


# ----------------------------------------------------------------------------
#  Compiled model
# ----------------------------------------------------------------------------

def compiled(source, target):
    subprocess.run(["openvaf", str(source), "-o", str(target)], check=True, capture_output=True)
    return target


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return compiled(model.SOURCE, tmp_path_factory.mktemp("osdi") / "qtank.osdi")


def linear_card(**changes):
    # tank at 1950 MHz at code 0, so the cell and bank drop out
    capacitance = 1 / ((2 * math.pi * 1950e6) ** 2 * 3e-9)
    return full_card(tune=0, qcode=0, c_fixed=capacitance, g_par=0.5e-3, **changes)


@pytest.mark.ngspice
def test_compiled_stages_fall_as_fitted(osdi):
    session = model.ModelSession(linear_card(), osdi)
    small = [session.tone(0.02)]
    for changes in ({"k_gm": 20.0}, {"k_buffer": 1.5}):
        session.card = linear_card(**changes)
        small.append(session.tone(0.02))
        large = session.tone(0.30)
        ratio = (large[1] / large[0]) / (small[-1][1] / small[-1][0])
        if "k_gm" in changes:
            expected = model.stage_fall(20.0, large[0]) / model.stage_fall(20.0, small[-1][0])
        else:
            # the tank swing from the linear card's own gain to the load
            loaded = 0.8 * bench.LOAD_OHM / (bench.LOAD_OHM + 35.0)
            swing = small[0][1] / small[0][0] / loaded
            expected = model.stage_fall(1.5, large[0] * swing) / model.stage_fall(1.5, small[-1][0] * swing)
        assert 1 - ratio == pytest.approx(1 - expected, rel=0.02)


@pytest.mark.ngspice
def test_compiled_model_older_than_its_source_is_refused(osdi, tmp_path):
    source = shutil.copy2(model.SOURCE, tmp_path / "qtank.va")
    stale = shutil.copy2(osdi, tmp_path / "qtank.osdi")
    built = Path(source).stat().st_mtime
    os.utime(stale, (built - 60, built - 60))
    with pytest.raises(MeasurementError, match="older than"):
        model.ModelSession(linear_card(), stale, source)

    # the same model, compiled after the source
    os.utime(stale, (built + 60, built + 60))
    model.ModelSession(linear_card(), stale, source)


@pytest.mark.ngspice
def test_card_naming_a_parameter_the_compiled_model_lacks_is_refused(tmp_path):
    source = tmp_path / "qtank.va"
    source.write_text(re.sub(r"\bk_buffer\b", "k_out", model.SOURCE.read_text()))
    renamed = compiled(source, tmp_path / "qtank.osdi")
    with pytest.raises(MeasurementError, match="declares no k_buffer"):
        model.ModelSession(linear_card(), renamed, source)


# ----------------------------------------------------------------------------
#  Compression sweep
# ----------------------------------------------------------------------------

def compressing_tone(k, gain=2.0):
    return lambda amplitude: (amplitude / 2, gain * amplitude / 2 * model.stage_fall(k, gain * amplitude / 2))


def test_compression_sweep_finds_a_known_1db_point():
    pin, pout = bench.compression_sweep(compressing_tone(4.0))
    assert np.all(np.diff(pin) == pytest.approx(bench.STEP_DB, abs=1e-9))
    assert (pout[0] - pin[0]) - (pout[-1] - pin[-1]) > bench.STOP_AFTER_DB

    # 1 dB below small signal where 2 / (s (1 + s)) = 10^(-1/20), the output 1 dB below the linear one
    root = (-1 + math.sqrt(1 + 8 * 10 ** (1 / 20))) / 2
    swing = math.sqrt((root ** 2 - 1) * 3 / (4 * 4.0))
    expected = measure.dbm(swing, bench.LOAD_OHM) - 1
    assert measure.compression_point(pin, pout) == pytest.approx(expected, abs=0.1)


def test_compression_sweep_passes_a_failed_tone_on():
    with pytest.raises(MeasurementError):
        bench.compression_sweep(lambda amplitude: (amplitude / 2, float("nan")))
    with pytest.raises(MeasurementError, match="never 1 dB"):
        measure.compression_point(*bench.compression_sweep(compressing_tone(0.0)))
