# ============================================================================
#  model.py              behavioural model fits and runs
# ============================================================================

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench
from .measure import MeasurementError, tone_amplitude, tone_phasor
from .ngspice import Session

ROOT       = Path(__file__).resolve().parents[2]
OSDI       = ROOT / "build" / "osdi" / "qtank.osdi"
SOURCE     = ROOT / "model" / "qtank.va"
MODEL_NAME = "qtank_fit"
TOP_QCODE  = 63
CELL_ORDER = 5                # conductance polynomial in qcode / 63
CAP_ORDER  = 3                # capacitance polynomial in qcode / 63

# order of the parameters on the card, as model/qtank.va declares them
PARAMETERS = ("tune", "qcode", "g_in", "c_in", "gm", "k_gm", "l", "r_coil", "c_fixed",
              "c_bit0", "c_bit1", "c_bit2", "c_bit3", "c_bit4", "g_par",
              "g_bit0", "g_bit1", "g_bit2", "g_bit3", "g_bit4",
              "g1", "g2", "g3", "g4", "g5", "c1", "c2", "c3", "k_large", "a_open", "r_out",
              "k_buffer")


# ----------------------------------------------------------------------------
#  Parameter card
# ----------------------------------------------------------------------------

@dataclass
class Card:
    values: dict = field(default_factory=dict)

    def __post_init__(self):
        unknown = set(self.values) - set(PARAMETERS)
        if unknown:
            raise MeasurementError(f"unknown model parameters {sorted(unknown)}")
        for name, value in self.values.items():
            if not math.isfinite(float(value)):
                raise MeasurementError(f"model parameter {name} is {value}")

    def with_codes(self, tune, qcode):
        return Card({**self.values, "tune": int(tune), "qcode": int(qcode)})

    def text(self):
        missing = [name for name in PARAMETERS if name not in self.values]
        if missing:
            raise MeasurementError(f"model card lacks {missing}")
        fields = " ".join(f"{name}={self._format(name)}" for name in PARAMETERS)
        return f".model {MODEL_NAME} qtank ({fields})"

    def _format(self, name):
        value = self.values[name]
        return str(int(value)) if name in ("tune", "qcode") else f"{float(value):.8g}"

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path} is missing")
        text = " ".join(line.lstrip("+") for line in path.read_text().splitlines()
                        if not line.startswith("*"))
        start, stop = text.find("("), text.rfind(")")
        if not text.strip().startswith(f".model {MODEL_NAME} qtank") or start < 0 or stop < start:
            raise MeasurementError(f"{path} holds no .model {MODEL_NAME} qtank card")
        values = {}
        for pair in text[start + 1:stop].split():
            name, equals, value = pair.partition("=")
            if not equals:
                raise MeasurementError(f"{path}: cannot read '{pair}'")
            try:
                values[name] = float(value)
            except ValueError as error:
                raise MeasurementError(f"{path}: cannot read '{pair}'") from error
        card = cls(values)
        card.text()
        return card


# ----------------------------------------------------------------------------
#  Fits
# ----------------------------------------------------------------------------

def tank_admittance(omega, l, r, c, g):
    """Series L-r coil in parallel with C and G."""
    return 1.0 / (r + 1j * omega * l) + 1j * omega * c + g


def fit_tank(freq, admittance, iterations=30):
    """Coil inductance and series loss, parallel capacitance and conductance
    that give a measured differential admittance, by Gauss-Newton on the
    relative error from a start taken at the zero-susceptance frequency."""
    freq = np.asarray(freq, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if freq.ndim != 1 or freq.size < 8 or y.shape != freq.shape:
        raise MeasurementError("fit_tank needs at least 8 frequencies with one admittance each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(y)) and np.all(np.diff(freq) > 0)):
        raise MeasurementError("fit_tank needs finite admittance on rising frequencies")
    omega = 2 * math.pi * freq
    crossing = np.where(np.diff(np.sign(y.imag)) > 0)[0]
    if crossing.size != 1:
        raise MeasurementError(f"the susceptance crosses zero upward {crossing.size} times, not once")
    index = crossing[0]
    slope = (y.imag[index + 1] - y.imag[index]) / (omega[index + 1] - omega[index])
    omega0 = omega[index] - y.imag[index] / slope
    c = slope / 2
    if c <= 0:
        raise MeasurementError("the susceptance does not rise through resonance")
    params = np.array([1 / (omega0 ** 2 * c), 0.05 / (omega0 * c), c, 0.0])
    scale = np.array([params[0], 1.0, params[2], omega0 * params[2]])
    weight = 1.0 / np.abs(y).mean()
    for _ in range(iterations):
        l, r, c, g = params
        coil = r + 1j * omega * l
        residual = (tank_admittance(omega, *params) - y) * weight
        jacobian = np.column_stack([-1j * omega / coil ** 2, -1.0 / coil ** 2,
                                    1j * omega, np.ones_like(omega)]) * weight * scale
        stacked = np.vstack([jacobian.real, jacobian.imag])
        update, *_ = np.linalg.lstsq(stacked, -np.concatenate([residual.real, residual.imag]), rcond=None)
        params = params + update * scale
        if np.all(np.abs(update) < 1e-12):
            break
    l, r, c, g = params
    if l <= 0 or r < 0 or c <= 0:
        raise MeasurementError(f"tank fit gave l {l:.4g} H, r {r:.4g} ohm, c {c:.4g} F")
    return {"l": l, "r": r, "c": c, "g": g}


def capacitance_at_resonance(freq0, l, r):
    """Parallel capacitance that puts the zero susceptance of the series
    L-r coil at freq0."""
    omega = 2 * math.pi * freq0
    if freq0 <= 0 or l <= 0 or r < 0:
        raise MeasurementError(f"no capacitance for f0 {freq0}, l {l}, r {r}")
    return l / (r * r + (omega * l) ** 2)


def bank_fit(codes, values, bits):
    """Fixed part and one weight a bit of a binary bank, by least squares
    over the codes given, and the largest residual."""
    codes = np.asarray(codes, dtype=int)
    values = np.asarray(values, dtype=float)
    if codes.size <= bits or codes.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError(f"bank_fit needs more than {bits + 1} finite points")
    basis = np.column_stack([np.ones(codes.size)] + [(codes >> bit) & 1 for bit in range(bits)])
    if np.linalg.matrix_rank(basis) < bits + 1:
        raise MeasurementError("the codes given do not set every bit on and off")
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = float(np.max(np.abs(basis @ solution - values)))
    return solution[0], list(solution[1:]), residual


def code_polynomial(codes, values, order, top=TOP_QCODE):
    """Coefficients a1..aN of a1 x + a2 x^2 + ... with x = code / top, a
    polynomial that is zero at code 0, fitted by least squares."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.size <= order or codes.shape != values.shape or not np.all(np.isfinite(values)):
        raise MeasurementError(f"code_polynomial needs more than {order} finite points")
    x = codes / top
    basis = np.column_stack([x ** power for power in range(1, order + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return list(coefficients)


def code_polynomial_value(coefficients, code, top=TOP_QCODE):
    x = code / top
    return sum(value * x ** power for power, value in enumerate(coefficients, start=1))


def stage_fall(k, amplitude):
    """Fundamental of u / (1 + 4/3 k u^2) for a sine u of this peak
    amplitude, over the fundamental of u: 1 - k A^2 at small A, and
    2 / (s (1 + s)) with s = sqrt(1 + 4/3 k A^2) exactly."""
    x = 4.0 / 3.0 * k * amplitude * amplitude
    if x <= -1.0:
        raise MeasurementError(f"no fundamental for k {k:.4g} at {amplitude:.4g} V")
    root = math.sqrt(1.0 + x)
    return 2.0 / (root * (1.0 + root))


def _stage_fall_slope(k, amplitude):
    """Derivative of stage_fall in k."""
    square = 4.0 / 3.0 * amplitude * amplitude
    root = math.sqrt(1.0 + k * square)
    return -square * (1.0 + 2.0 * root) / (root ** 3 * (1.0 + root) ** 2)


def third_order_fit(amplitudes, gains, iterations=50):
    """The k of a stage whose gain falls as the model's u / (1 + 4/3 k u^2)
    does, by least squares on the gain at each amplitude relative to the
    first, small-signal one. Returns k and the largest residual of the
    relative gain."""
    try:
        level = np.asarray(amplitudes, dtype=float)
        gain = np.asarray(gains, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"third_order_fit needs numbers: {error}") from error
    if level.ndim != 1 or level.size < 2 or gain.shape != level.shape:
        raise MeasurementError("third_order_fit needs at least 2 amplitudes with one gain each")
    if not (np.all(np.isfinite(level)) and np.all(np.isfinite(gain))):
        raise MeasurementError("third_order_fit needs finite amplitudes and gains")
    if level[0] <= 0 or np.any(np.diff(level) <= 0) or np.any(gain <= 0):
        raise MeasurementError("third_order_fit needs positive gains on rising positive amplitudes")
    ratio = gain[1:] / gain[0]

    # start from the small-signal law 1 - k (A^2 - A0^2)
    spread = level[1:] ** 2 - level[0] ** 2
    k = float(np.dot(1.0 - ratio, spread) / np.dot(spread, spread))
    if k <= 0:
        raise MeasurementError(f"the gain rises with amplitude (k {k:.4g} per V^2), "
                               "which the model's compression cannot hold")

    def relative(value):
        reference = stage_fall(value, level[0])
        falls = np.array([stage_fall(value, amplitude) for amplitude in level[1:]])
        slopes = np.array([_stage_fall_slope(value, amplitude) for amplitude in level[1:]])
        return falls / reference, (slopes - falls * _stage_fall_slope(value, level[0]) / reference) / reference

    for _ in range(iterations):
        value, slope = relative(k)
        update = -float(np.dot(slope, value - ratio) / np.dot(slope, slope))
        k = max(k + update, k / 4)
        if abs(update) < 1e-9 * k:
            break
    else:
        raise MeasurementError(f"third_order_fit did not settle in {iterations} steps")
    return k, float(np.max(np.abs(relative(k)[0] - ratio)))


# ----------------------------------------------------------------------------
#  Model runs
# ----------------------------------------------------------------------------

def deck(card, source_ohm=100.0, load_ohm=100.0, amplitude=0.0, kick=0.0, freq=1950e6):
    """The model between a differential source and load, as the transistor
    benches drive the whole resonator. A kick is one 0.25 ns input pulse of
    that differential height; an amplitude is a tone at freq."""
    if kick:
        waves = (f"pulse(0 {kick / 2} 1n 20p 20p 230p 1)", f"pulse(0 {-kick / 2} 1n 20p 20p 230p 1)")
    else:
        waves = (f"sin(0 {amplitude / 2} {freq})", f"sin(0 {amplitude / 2} {freq} 0 0 180)")
    return f"""* qtank model bench
VINP sp 0 dc 0 ac 0.5 {waves[0]}
VINN sn 0 dc 0 ac 0.5 180 {waves[1]}
RSP  sp inp {source_ohm / 2}
RSN  sn inn {source_ohm / 2}
RLD  outp outn {load_ohm}

* The model has no common mode, so its outputs are held to ground.
RCP  outp 0 1meg
RCN  outn 0 1meg

NQT  inp inn outp outn {MODEL_NAME}
{card.text()}
.end
"""


class ModelSession:
    """The compiled model in one ngspice session. A model compiled before
    its source changed is refused, and so is any card that names a
    parameter the compiled model lacks: ngspice only warns of such a
    parameter and runs on without it."""

    def __init__(self, card, osdi=OSDI, source=SOURCE):
        self.osdi = Path(osdi)
        for path in (self.osdi, Path(source)):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing; build the model with make all")
        if self.osdi.stat().st_mtime < Path(source).stat().st_mtime:
            raise MeasurementError(f"{self.osdi} is older than {source}; build it again with make all")
        self.session = Session()
        self.session.run(f"osdi {self.osdi}")
        self.card = card
        self._load(deck(card))

    def _load(self, text):
        unknown = re.findall(r"unrecognized parameter \((\w+)\)", "\n".join(self.session.load(text)))
        if unknown:
            raise MeasurementError(f"{self.osdi} declares no {', '.join(unknown)}, which the card sets; "
                                   "build it again with make all")

    def set_codes(self, tune, qcode):
        """Codes for the runs that follow, each of which loads the card."""
        self.card = self.card.with_codes(tune, qcode)

    def response(self, start=1.70e9, stop=2.30e9, points=601):
        """Voltage gain from the input pins to the load."""
        self._load(deck(self.card))
        self.session.run(f"ac lin {points} {start} {stop}")
        freq = self.session.vector("frequency").real
        out = self.session.vector("outp") - self.session.vector("outn")
        pins = self.session.vector("inp") - self.session.vector("inn")
        return freq, out / pins

    def ring(self, freq, kick=1e-3, windows=((3e-9, 7e-9), (20e-9, 40e-9), (80e-9, 100e-9))):
        """Output tone amplitudes at freq in windows after a kick, the first
        just after it."""
        self._load(deck(self.card, kick=kick))
        self.session.run(f"tran 10p {windows[-1][1]} 0 10p")
        time = self.session.vector("time").real
        out = self.session.vector("outp").real - self.session.vector("outn").real
        return [tone_amplitude(time, out, freq, *window) for window in windows]

    def tone(self, amplitude, freq=bench.F_PASS, settle=bench.TONE_SETTLE, window=bench.TONE_WINDOW):
        """Input and output tone amplitudes at freq, after settling as the
        transistor sweep does."""
        self._load(deck(self.card, amplitude=amplitude, freq=freq))
        self.session.run(f"tran 5p {settle + window} 0 5p")
        time = self.session.vector("time").real
        out = self.session.vector("outp").real - self.session.vector("outn").real
        pins = self.session.vector("inp").real - self.session.vector("inn").real
        return (tone_amplitude(time, pins, freq, settle, settle + window),
                tone_amplitude(time, out, freq, settle, settle + window))


# ----------------------------------------------------------------------------
#  Parameters from the transistor blocks
# ----------------------------------------------------------------------------

SMALL_SWING   = 0.02          # V peak differential across the tank
LARGE_SWING   = 0.30          # near the swing of the 1 dB point
STAGE_SWINGS  = (SMALL_SWING, LARGE_SWING / 2, LARGE_SWING)
TANK_SPAN     = (1.70e9, 2.30e9, 61)
OPEN_OHM      = 1e6
BLOCK_SETTLE  = 6e-9
BLOCK_PERIODS = 16


def _sines(amplitude, level=0.0):
    """Source waves of a differential tone about a DC level, none at zero
    amplitude so that the AC decks stay plain."""
    if not amplitude:
        return "", ""
    wave = f"sin({level} {amplitude / 2} {bench.F_PASS}"
    return f" {wave})", f" {wave} 0 0 180)"


def _gm_body(amplitude=0.0):
    plus, minus = _sines(amplitude)
    return f"""VINP sp 0 dc 0 ac 0.5{plus}
VINN sn 0 dc 0 ac 0.5 180{minus}
RSP  sp inp {bench.SOURCE_OHM / 2}
RSN  sn inn {bench.SOURCE_OHM / 2}
VTP  vdd tp dc 0
VTN  vdd tn dc 0
XGM  inp inn tp tn nbias vdd 0 qtank_gm
"""


def _buffer_body(vdd, amplitude=0.0):
    plus, minus = _sines(amplitude, vdd)
    return f"""VBP  bp 0 dc {vdd} ac 0.5{plus}
VBN  bn 0 dc {vdd} ac 0.5 180{minus}
RBP  bp tp {bench.SOURCE_OHM / 2}
RBN  bn tn {bench.SOURCE_OHM / 2}
XBUF tp tn outp outn nbias vdd 0 qtank_buffer
RLD  outp outn {bench.LOAD_OHM}
"""


def _block_tones(session, pairs):
    """Phasors at F_PASS of differential pairs of vectors, each pair
    (plus, minus), from one transient of the loaded block."""
    window = BLOCK_PERIODS / bench.F_PASS

    # one period more than the window, as the last step may fall short of the stop time
    session.run(f"tran 5p {BLOCK_SETTLE + window + 1 / bench.F_PASS} 0 5p")
    time = session.vector("time").real
    return [tone_phasor(time, session.vector(plus).real - session.vector(minus).real,
                        bench.F_PASS, BLOCK_SETTLE, BLOCK_SETTLE + window)
            for plus, minus in pairs]


def gm_stage(session, corner):
    """Short-circuit transconductance into the tank pins and differential
    input admittance of the gm stage at F_PASS, its tank pins held at VDD."""
    session.load(bench.block_deck(corner, "gm stage block", _gm_body()))
    session.run(f"ac lin 1 {bench.F_PASS} {bench.F_PASS}")
    vin = session.vector("inp")[0] - session.vector("inn")[0]
    # ngspice counts a source's current from its plus node through it
    drawn = (session.vector("i(vtp)")[0] - session.vector("i(vtn)")[0]) / 2
    into = (-session.vector("i(vinp)")[0] + session.vector("i(vinn)")[0]) / 2
    if abs(vin) <= 0:
        raise MeasurementError("no input voltage at the gm stage")
    omega = 2 * math.pi * bench.F_PASS
    admittance = into / vin
    return {"gm": abs(drawn / vin), "g_in": max(admittance.real, 0.0), "c_in": max(admittance.imag / omega, 0.0)}


def buffer_stage(session, corner):
    """Buffer gain at F_PASS into the 100 ohm load and open, driven at its
    input pins from a source at the tank's DC level."""
    session.load(bench.block_deck(corner, "buffer block", _buffer_body(corner.vdd)))
    gains = []
    for load in (bench.LOAD_OHM, OPEN_OHM):
        session.run(f"alter RLD = {load}")
        session.run(f"ac lin 1 {bench.F_PASS} {bench.F_PASS}")
        out = session.vector("outp")[0] - session.vector("outn")[0]
        pins = session.vector("tp")[0] - session.vector("tn")[0]
        gains.append(abs(out / pins))
    loaded, unloaded = gains
    if not 0 < loaded < unloaded:
        raise MeasurementError(f"buffer gain {loaded:.4g} loaded and {unloaded:.4g} open")
    return {"a_open": unloaded, "r_out": bench.LOAD_OHM * (unloaded / loaded - 1), "a_loaded": loaded}


def gm_stage_swing(session, corner, amplitudes):
    """Peak differential input at the gm stage's pins and its
    transconductance at F_PASS, one fresh transient for each source
    amplitude, tank pins held at VDD."""
    pins, transconductance = [], []
    for amplitude in amplitudes:
        body = _gm_body(amplitude) + ".save v(inp) v(inn) i(vtp) i(vtn)\n"
        session.load(bench.block_deck(corner, "gm stage block", body))
        vin, drawn = _block_tones(session, (("inp", "inn"), ("i(vtp)", "i(vtn)")))
        if abs(vin) <= 0:
            raise MeasurementError(f"no input tone at the gm stage for {amplitude:.4g} V")
        pins.append(abs(vin))
        transconductance.append(abs(drawn) / 2 / abs(vin))
    return pins, transconductance


def buffer_stage_swing(session, corner, amplitudes):
    """Peak differential swing at the buffer's input pins and its gain at
    F_PASS into the 100 ohm load, one fresh transient for each source
    amplitude."""
    pins, gains = [], []
    for amplitude in amplitudes:
        body = _buffer_body(corner.vdd, amplitude) + ".save v(tp) v(tn) v(outp) v(outn)\n"
        session.load(bench.block_deck(corner, "buffer block", body))
        vin, out = _block_tones(session, (("tp", "tn"), ("outp", "outn")))
        if abs(vin) <= 0:
            raise MeasurementError(f"no input tone at the buffer for {amplitude:.4g} V")
        pins.append(abs(vin))
        gains.append(abs(out) / abs(vin))
    return pins, gains


def fit(corner, tank, codes):
    """Every model parameter from block simulations at this corner: the
    tank's coil, capacitance against tuning code and cell against DAC code
    from the core bench's probe, the gm stage and buffer on their own, each
    with its fall with swing from block transients, and the cell's fall
    with swing from driven transients at the back-off code. Transients of
    the whole resonator come last, because they save only the tank nodes;
    the tank is loaded again after them."""
    tune, backoff = codes.tune, codes.backoff
    tank.set_codes(0, tune)
    freq, admittance = tank.admittance(*TANK_SPAN)
    coil = fit_tank(freq, admittance)

    # bank against tuning code, each tuning code at its own resonance
    capacitance, loss = [], []
    for code in range(2 ** bench.TUNE_BITS):
        freq0, conductance = tank.resonance(0, code)
        capacitance.append(capacitance_at_resonance(freq0, coil["l"], coil["r"]))
        loss.append(conductance - (1 / (coil["r"] + 2j * math.pi * freq0 * coil["l"])).real)
    c_fixed, c_bits, c_residual = bank_fit(range(len(capacitance)), capacitance, bench.TUNE_BITS)
    g_fixed, g_bits, g_bank_residual = bank_fit(range(len(loss)), loss, bench.TUNE_BITS)

    # The bank fits leave up to a few per cent at single codes, so the fixed
    # parts are set to be exact at the chosen tuning code.
    bank = [(tune >> bit) & 1 for bit in range(bench.TUNE_BITS)]
    c_fixed = capacitance[tune] - float(np.dot(bank, c_bits))
    g_fixed = loss[tune] - float(np.dot(bank, g_bits))

    omega = 2 * math.pi * bench.F_PASS
    cell = []
    for qcode in range(TOP_QCODE + 1):
        tank.set_codes(qcode, tune)
        cell.append(tank.admittance(bench.F_PASS, bench.F_PASS, 1)[1][0])
    g_cell = [-(value - cell[0]).real for value in cell]
    c_cell = [(value - cell[0]).imag / omega for value in cell]
    g_terms = code_polynomial(range(len(g_cell)), g_cell, CELL_ORDER)
    c_terms = code_polynomial(range(len(c_cell)), c_cell, CAP_ORDER)
    g_residual = max(abs(code_polynomial_value(g_terms, qcode) - value) for qcode, value in enumerate(g_cell))

    # the blocks borrow the tank's session, so the tank is loaded again
    gm = gm_stage(tank.session, corner)
    buffer = buffer_stage(tank.session, corner)

    # The gm stage is driven at the inputs that give the cell's tank swings
    # in small signal, through the source that the whole resonator has.
    to_tank = gm["gm"] / abs(cell[backoff])
    divider = abs(1 + bench.SOURCE_OHM * (gm["g_in"] + 1j * omega * gm["c_in"]))
    drives = [swing / to_tank * divider for swing in STAGE_SWINGS]
    k_gm, gm_residual = third_order_fit(*gm_stage_swing(tank.session, corner, drives))
    k_buffer, buffer_residual = third_order_fit(*buffer_stage_swing(tank.session, corner, STAGE_SWINGS))
    tank.fresh(backoff, tune)

    # transistor gain for the comparison, before the transients
    freq, gain = tank.response(backoff, tune)

    net = cell[backoff].real
    swings = []
    for target in (SMALL_SWING, LARGE_SWING):
        drive = target * max(net, 1e-4)
        phasor = tank.driven(backoff, tune, ("xdut.tp", "xdut.tn"), drive=drive)
        across = phasor["xdut.tp"] - phasor["xdut.tn"]
        swings.append((abs(across), (-1j * drive / across).real))
    (small, g_small), (large, g_large) = swings
    if g_cell[backoff] <= 0 or large <= small:
        raise MeasurementError(f"cell {g_cell[backoff]:.4g} S at the back-off code, swings {small:.4g} and {large:.4g} V")
    k_large = max((g_large - g_small) / (large ** 2 - small ** 2), 0.0) / g_cell[backoff]

    values = {"tune": tune, "qcode": backoff, "g_in": gm["g_in"], "c_in": gm["c_in"], "gm": gm["gm"],
              "k_gm": k_gm, "l": coil["l"], "r_coil": coil["r"], "c_fixed": c_fixed, "g_par": g_fixed,
              "k_large": k_large, "a_open": buffer["a_open"], "r_out": buffer["r_out"], "k_buffer": k_buffer}
    values |= {f"c_bit{bit}": value for bit, value in enumerate(c_bits)}
    values |= {f"g_bit{bit}": value for bit, value in enumerate(g_bits)}
    values |= {f"g{power}": value for power, value in enumerate(g_terms, start=1)}
    values |= {f"c{power}": value for power, value in enumerate(c_terms, start=1)}
    # the tank saves every node again
    tank.fresh(backoff, tune)

    details = {"c_residual": c_residual, "g_bank_residual": g_bank_residual, "g_residual": g_residual, "a_loaded": buffer["a_loaded"],
               "g_cell_backoff": g_cell[backoff], "gm_residual": gm_residual, "buffer_residual": buffer_residual,
               "transistor_freq": freq, "transistor_gain": gain}
    return Card(values), details
