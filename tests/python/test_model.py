# ============================================================================
#  test_model.py         model fits and card on known tanks
# ============================================================================

import math

import numpy as np
import pytest

from qtank import model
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
