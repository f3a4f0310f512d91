# ============================================================================
#  bench.py              whole-resonator testbench and code search
# ============================================================================

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, search
from .ngspice import Session, SimulationError

ROOT = Path(__file__).resolve().parents[2]

F_PASS         = 1950e6
F_STOP         = 2110e6
RIPPLE_V       = 0.020
RIPPLE_HZ      = 100e6
IREF_A         = 50e-6
IREF_TOLERANCE = 0.05           # of IREF, stated in the pin table
SOURCE_OHM     = 100.0
LOAD_OHM       = 100.0
QCODE_BITS     = 6
TUNE_BITS      = 5
COILTC_BITS    = 2
MID_QCODE      = 16
DRIVER_OHM     = 200            # output resistance of the logic that drives the pins
SWEEP          = (1.50e9, 2.60e9, 221)
DEFAULT_RELTOL = 1e-3           # ngspice's own, which no deck changes
DAC_RELTOL     = 1e-6
SUPPLY_RANGE   = (1.71, 1.89)   # V, the specification's

# compression sweep
FIRST_AMPLITUDE = 0.008       # V peak differential at the source
STEP_DB         = 3.0
LAST_AMPLITUDE  = 1.2
STOP_AFTER_DB   = 1.6         # compression at which the sweep may end
TONE_SETTLE     = 22e-9       # about six tank time constants
TONE_WINDOW     = 8e-9

# sequencer rule, read from the RTL so that benches and logic share it
_RTL = (ROOT / "rtl" / "qtank_seq.sv").read_text()


def _rtl_parameter(name):
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", _RTL)
    if not found:
        raise RuntimeError(f"rtl/qtank_seq.sv has no parameter {name}")
    return int(found[1])


BACKOFF     = _rtl_parameter("BACKOFF")
WINDOW_LOW  = _rtl_parameter("WINDOW_LOW")
WINDOW_HIGH = _rtl_parameter("WINDOW_HIGH")


class BenchError(RuntimeError):
    pass


class NoOnsetError(BenchError):
    pass


CELLS = ("qtank_gm", "qtank_core", "qtank_dac", "qtank_buffer", "qtank_peak", "qtank_strongarm", "qtank_bias")


def schematic_includes(netlist):
    """Include lines for the cells that a configuration leaves out of its
    netlist, taken from their schematics."""
    defined = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}
    lines = []
    for cell in CELLS:
        if cell in defined:
            continue
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing; run make netlists")
        lines.append(f".include {path}\n")
    return "".join(lines)


def subcircuit_lines(netlist, name):
    """Device lines of one subcircuit, continuations joined, from the
    netlist or else from the cell's schematic netlist."""
    for path in (netlist, ROOT / "build" / "xschem" / f"{name}.spice"):
        if not path.is_file():
            continue
        text = re.sub(r"\n\+", " ", path.read_text())
        body = re.search(rf"^\.subckt\s+{name}\b.*?\n(.*?)^\.ends", text, re.S | re.M | re.I)
        if body:
            return [line for line in body[1].splitlines() if line.strip() and not line.startswith("*")]
    raise BenchError(f"no subcircuit {name} in {netlist} or its schematic")


def dac_output_vectors(netlist):
    """Drain-current vectors of the DAC devices that drive QBIAS, the
    switches, whose sum is the DAC's output current."""
    vectors = []
    for line in subcircuit_lines(netlist, "qtank_dac"):
        fields = line.split()
        if fields[0].upper().startswith("X") and len(fields) > 5 and fields[3].upper() == "QBIAS":
            vectors.append(f"@m.xdut.xdac.{fields[0].lower()}.m{fields[5].lower()}[id]")
    if not vectors:
        raise BenchError("qtank_dac has no device with its source on QBIAS")
    return vectors


def backoff_code(onset):
    return onset - (onset * BACKOFF) // 32


def sequencer_error(onset):
    """True where the sequencer would set ERROR for this onset."""
    return (onset < WINDOW_LOW or onset > WINDOW_HIGH or (onset * BACKOFF) // 32 == 0)


def window_room(onset):
    """Codes between onset-1 and the window's low end, and between onset+1
    and its high end."""
    return onset - 1 - WINDOW_LOW, WINDOW_HIGH - (onset + 1)


# ----------------------------------------------------------------------------
#  Coil
# ----------------------------------------------------------------------------

# The kit's top-metal resistor, sky130_fd_pr__res_generic_m5 in
# libs.tech/combined/continuous/models_resistors.spice, has tc1 = 3.5e-3 and
# tc2 = -7.5e-7 about tref = 30 C. Taking them about 27 C, where the
# specification sets the coil's Q, moves coil_loss by less than 0.4 % from
# -40 to 85 C.
METAL_TC2  = -7.5e-7
COIL_TEMP  = 27.0
COIL_Q     = 8.0


def metal_coil_loss(temp, tc1, tc2=METAL_TC2):
    """coil_loss of a coil whose series loss follows its metal, 1 at 27 C."""
    delta = float(temp) - COIL_TEMP
    loss = 1.0 + tc1 * delta + tc2 * delta ** 2
    if not math.isfinite(loss) or loss <= 0:
        raise BenchError(f"coil_loss {loss} at {temp} C from tc1 {tc1}, tc2 {tc2}")
    return loss


def coil_q(coil_loss):
    """The coil's own Q at 1950 MHz."""
    return COIL_Q / coil_loss


def corner_parameter(name):
    """A corner's params entry, which signoff passes as SIGNOFF_<NAME>, or
    None where the corner has none."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"corner parameter {name} is {text!r}, not a number")
    return value


# ----------------------------------------------------------------------------
#  Corner and deck
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: " + ", ".join(missing) + " unset")
        corner = cls(name=os.environ.get("SIGNOFF_CORNER", "?"),
                     vdd=float(os.environ["SIGNOFF_VDD"]),
                     temp=float(os.environ.get("SIGNOFF_TEMP", "27")),
                     header=Path(os.environ["SIGNOFF_HEADER"]),
                     netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                     folder=Path(os.environ["SIGNOFF_DIR"]),
                     seed=os.environ.get("SIGNOFF_SEED", ""))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        return corner


def bits(code, width):
    return [(code >> bit) & 1 for bit in reversed(range(width))]


SEQUENCER_PINS = ("q5", "q4", "q3", "q2", "q1", "q0", "test", "kick", "hrst", "cclk")


def deck(corner, title, supply_ac=0.0, single_source=False, extra="", qcode=0, tune=0, amplitude=0.0,
         sequencer=False, load=LOAD_OHM, load_farad=0.0, coil_loss=None, coiltc=0, iref=IREF_A):
    """The whole resonator with its bench: supply with ripple, reference,
    100 ohm differential source, the load, code pins and a tank probe. The
    load is a resistance in ohms, None for an open output, with load_farad
    across the output pins. With sequencer set, the logic in extra drives
    the code and test-mode pins through their resistors and the input
    source nodes sp and sn. A coil_loss given here overrides the corner's.
    coiltc is the coil temperature-law select, and iref the reference
    current in amperes."""
    vdd = corner.vdd
    output = f"RLD  outp outn {load}\n" if load is not None else "* output left open\n"
    if load_farad:
        output += f"CLD  outp outn {load_farad}\n"
    coil = "" if coil_loss is None else f".param coil_loss = {coil_loss:.6g}\n"
    if sequencer:
        source = ""
    elif single_source:
        source = ("VIN  sp sn dc 0 ac 1\n"
                  "RDC  sn 0 10meg\n")
    else:
        source = (f"VINP sp 0 dc 0 ac 0.5 sin(0 {amplitude / 2} {F_PASS})\n"
                  f"VINN sn 0 dc 0 ac 0.5 180 sin(0 {amplitude / 2} {F_PASS} 0 0 180)\n")
    levels = dict(zip((f"t{bit}" for bit in reversed(range(TUNE_BITS))), bits(tune, TUNE_BITS)))
    levels |= dict(zip((f"q{bit}" for bit in reversed(range(QCODE_BITS))), bits(qcode, QCODE_BITS)))
    levels |= dict(zip((f"c{bit}" for bit in reversed(range(COILTC_BITS))), bits(coiltc, COILTC_BITS)))
    levels |= {"test": 0, "kick": 0, "hrst": 0, "cclk": 0}
    pins = "".join((f"V{name.upper()} l{name} 0 dc {level * vdd}\n"
                    * (not (sequencer and name in SEQUENCER_PINS)))
                   + f"R{name.upper()} l{name} {name} {DRIVER_OHM}\n"
                   for name, level in levels.items())
    return f"""* ikat_qtank {title}
* the specification's coil; a corner's params line in the header overrides it
.param coil_loss = 1
.include {corner.header}
{coil}.include {corner.netlist}
{schematic_includes(corner.netlist)}.include {ROOT}/spice/ikat_qtank.spice

* supply with 20 mV of 100 MHz ripple, bench reference
VSUP vdd 0 dc {vdd} ac {supply_ac} sin({vdd} {RIPPLE_V} {RIPPLE_HZ})
IREF vdd iref dc {iref:.6g}

* 100 ohm differential source and load
{source}RSP  sp inp {SOURCE_OHM / 2}
RSN  sn inn {SOURCE_OHM / 2}
{output}
* code and test-mode pins, each from a logic driver
{pins}CFLAG flag 0 5f

* tank probe, silent unless its AC magnitude is raised
ITANK xdut.tp xdut.tn dc 0 ac 0

XDUT vdd 0 inp inn outp outn iref t4 t3 t2 t1 t0 q5 q4 q3 q2 q1 q0 c1 c0 test kick hrst cclk flag ikat_qtank
{extra}
.end
"""


def block_deck(corner, title, body):
    """Blocks on their own with the bias that feeds them, the supply with
    its ripple and the bench reference. The DAC sits at code 0 with a
    resistor in place of the cell's sink diode, so the bias sees its load."""
    vdd = corner.vdd
    return f"""* ikat_qtank {title}
.include {corner.header}
.include {corner.netlist}
{schematic_includes(corner.netlist)}
VSUP vdd 0 dc {vdd} sin({vdd} {RIPPLE_V} {RIPPLE_HZ})
IREF vdd iref dc {IREF_A}

VLOW  low 0 dc 0
XBIAS iref nbias idac low low vdd 0 qtank_bias
XDAC  low low low low low low idac qbias vdd 0 qtank_dac
RQB   qbias 0 10k
{body}
.end
"""


# ----------------------------------------------------------------------------
#  Tank under test
# ----------------------------------------------------------------------------

@dataclass
class Codes:
    tune: int
    onset: int
    backoff: int
    neighbours: list = field(default_factory=list)


class Tank:
    """A loaded resonator whose codes are set by altering its pin sources."""

    def __init__(self, corner, title, **deck_options):
        self.corner = corner
        self.title = title
        self.options = deck_options
        self.single_source = deck_options.get("single_source", False)
        self.session = Session()
        self.session.load(deck(corner, title, **deck_options))
        self.qcode = 0
        self.tune = 0
        self.runs = 0

    def fresh(self, qcode, tune, amplitude=0.0):
        """Load the circuit again with its codes and input amplitude written
        into the deck. A transient after an alter of a pin source stalls at
        its first step, so transients never follow an alter."""
        self.session.load(deck(self.corner, self.title, qcode=qcode, tune=tune,
                               amplitude=amplitude, **self.options))
        self.qcode, self.tune = qcode, tune

    def set_codes(self, qcode=None, tune=None):
        if qcode is not None and qcode != self.qcode:
            for bit, level in zip(reversed(range(QCODE_BITS)), bits(qcode, QCODE_BITS)):
                self.session.run(f"alter VQ{bit} dc = {level * self.corner.vdd}")
            self.qcode = qcode
        if tune is not None and tune != self.tune:
            for bit, level in zip(reversed(range(TUNE_BITS)), bits(tune, TUNE_BITS)):
                self.session.run(f"alter VT{bit} dc = {level * self.corner.vdd}")
            self.tune = tune

    def sources(self, probe, signal, supply=False):
        self.session.run(f"alter ITANK acmag = {1 if probe else 0}")
        self.session.run(f"alter VSUP acmag = {1 if supply else 0}")
        if self.single_source:
            self.session.run(f"alter VIN acmag = {1 if signal else 0}")
        else:
            self.session.run(f"alter VINP acmag = {0.5 if signal else 0}")
            self.session.run(f"alter VINN acmag = {0.5 if signal else 0}")

    def dac_current(self, qcode):
        """DAC output current into QBIAS at one code, from the operating point.
        The cascoded reference leaves the operating point's default relative
        tolerance worth about 0.2 LSB at code 50, so the point is solved to
        DAC_RELTOL and the default restored after it."""
        self.set_codes(qcode)
        self.session.run(f"option reltol={DAC_RELTOL}")
        try:
            self.session.run("op")
        finally:
            self.session.run(f"option reltol={DEFAULT_RELTOL}")
        total = 0.0
        for index, vector in enumerate(dac_output_vectors(self.corner.netlist)):
            self.session.run(f"let dac_branch{index} = {vector}")
            total += float(self.session.vector(f"dac_branch{index}")[0].real)
        return total

    def admittance(self, start=SWEEP[0], stop=SWEEP[1], points=SWEEP[2]):
        """Differential admittance that the tank nodes see, from the probe."""
        self.sources(probe=True, signal=False)
        self.session.run(f"ac lin {points} {start} {stop}")
        self.runs += 1
        freq = self.session.vector("frequency").real
        across = self.session.vector("xdut.tp") - self.session.vector("xdut.tn")
        # the probe draws 1 A out of TP into TN
        return freq, -1.0 / across

    def resonance(self, qcode, tune):
        """Zero-susceptance frequency and net conductance there."""
        self.set_codes(qcode, tune)
        freq, y = self.admittance()
        try:
            return measure.zero_crossing(freq, y)
        except measure.MeasurementError as error:
            raise BenchError(f"no resonance at qcode {qcode}, tune {tune}: {error}") from error

    def response(self, qcode, tune, start=1.70e9, stop=2.30e9, points=601):
        """Voltage gain from the input pins to the 100 ohm load."""
        self.set_codes(qcode, tune)
        self.sources(probe=False, signal=True)
        self.session.run(f"ac lin {points} {start} {stop}")
        self.runs += 1
        freq = self.session.vector("frequency").real
        out = self.session.vector("outp") - self.session.vector("outn")
        pins = self.session.vector("inp") - self.session.vector("inn")
        return freq, out / pins

    def driven(self, qcode, tune, nodes, drive=0.0, amplitude=0.0, settle=22e-9, periods=16):
        """Phasors at F_PASS of the given nodes from one fresh transient, with
        a current of peak drive pushed into TP and out of TN, or with
        amplitude at the input source. The window starts after settle. The
        circuit saves only those nodes until the next fresh load."""
        probe = f"IDRIVE xdut.tn xdut.tp dc 0 sin(0 {drive} {F_PASS})\n" if drive else ""
        options = dict(self.options)
        self.options["extra"] = probe + ".save " + " ".join(f"v({node})" for node in nodes)
        window = periods / F_PASS
        try:
            self.fresh(qcode, tune, amplitude)
        finally:
            self.options = options
        self.session.run(f"tran 5p {settle + window} 0 5p")
        self.runs += 1
        time = self.session.vector("time").real
        return {node: measure.tone_phasor(time, self.session.vector(node).real, F_PASS, settle, settle + window)
                for node in nodes}

    def tone(self, qcode, tune, amplitude):
        """Peak differential tone at F_PASS at the input pins and the load,
        from one fresh transient with amplitude at the source."""
        self.fresh(qcode, tune, amplitude)
        self.session.run(f"tran 5p {TONE_SETTLE + TONE_WINDOW} 0 5p")
        self.runs += 1
        time = self.session.vector("time").real
        out = self.session.vector("outp").real - self.session.vector("outn").real
        pins = self.session.vector("inp").real - self.session.vector("inn").real
        span = (TONE_SETTLE, TONE_SETTLE + TONE_WINDOW)
        return (measure.tone_amplitude(time, pins, F_PASS, *span),
                measure.tone_amplitude(time, out, F_PASS, *span))

    # searches

    def peak(self, qcode, tune):
        """Frequency where the tank impedance peaks. With the cell's
        conductance falling steeply with frequency, this lies several MHz
        above the zero-susceptance frequency, so the tank is tuned by it."""
        self.set_codes(qcode, tune)
        freq, y = self.admittance()
        try:
            return measure.peak(freq, 1.0 / y)
        except measure.MeasurementError as error:
            raise BenchError(f"no impedance peak at qcode {qcode}, tune {tune}: {error}") from error

    def tune_for(self, qcode):
        code, _ = search.nearest_zero(lambda tune: self.peak(qcode, tune) - F_PASS, 0, 2 ** TUNE_BITS - 1)
        return code

    def onset(self, tune):
        def oscillates(qcode):
            _, conductance = self.resonance(qcode, tune)
            return conductance < 0
        return search.lowest_true(oscillates, 0, 2 ** QCODE_BITS - 1)

    def find_codes(self, window=True):
        """Tune at a mid code, find the onset, back off, tune again there and
        search once more. The onset is the lowest code whose conductance at
        its own zero-susceptance frequency is negative. With window set, an
        onset for which the sequencer would set ERROR fails."""
        tune = self.tune_for(MID_QCODE)
        onset = self.onset(tune)
        if onset > 2 ** QCODE_BITS - 1:
            raise NoOnsetError("no code reaches onset")
        tune = self.tune_for(backoff_code(onset))
        onset = self.onset(tune)
        if onset > 2 ** QCODE_BITS - 1 and not window:
            raise NoOnsetError(f"no code reaches onset at tuning code {tune}")
        neighbours = [onset - 1, onset, onset + 1]
        failing = [code for code in neighbours if sequencer_error(code)]
        if failing and window:
            raise BenchError(f"onset {onset}: the sequencer would set ERROR for searched codes {failing}")
        return Codes(tune=tune, onset=onset, backoff=backoff_code(onset),
                     neighbours=[backoff_code(code) for code in neighbours])


# ----------------------------------------------------------------------------
#  Compression sweep
# ----------------------------------------------------------------------------

def compression_sweep(tone):
    """Input and output power in dBm into LOAD_OHM at source amplitudes
    rising in STEP_DB steps, until the gain has fallen STOP_AFTER_DB. tone
    takes a source amplitude and returns the peak differential amplitudes
    at the input pins and the load."""
    pin, pout = [], []
    amplitude = FIRST_AMPLITUDE
    while amplitude <= LAST_AMPLITUDE:
        into, out = tone(amplitude)
        pin.append(measure.dbm(into, LOAD_OHM))
        pout.append(measure.dbm(out, LOAD_OHM))
        small = pout[0] - pin[0]
        if len(pin) > 3 and small - (pout[-1] - pin[-1]) > STOP_AFTER_DB:
            break
        amplitude *= 10 ** (STEP_DB / 20)
    return pin, pout


# ----------------------------------------------------------------------------
#  Output
# ----------------------------------------------------------------------------

def figure(name, value):
    if value is None or not math.isfinite(float(value)):
        raise BenchError(f"figure {name} is {value}")
    print(f"{name} = {float(value):.6g}", flush=True)


def report_codes(codes):
    figure("tune_code", codes.tune)
    figure("onset_code", codes.onset)
    figure("backoff_code", codes.backoff)


def searched_tank(corner, title, **deck_options):
    """A loaded tank with its codes found and printed."""
    tank = Tank(corner, title, **deck_options)
    codes = tank.find_codes()
    report_codes(codes)
    return tank, codes


def report_worst(results, key, name, unit, pick):
    """One figure per back-off code, then the worst of them under the row's name."""
    for result, label in zip(results, ("below", "nominal", "above")):
        figure(f"{name}_{label}_{unit}", result[key])
    figure(f"{name}_{unit}", measure.worst(results, key, pick=pick)[0])


def main(run):
    """Run a bench body, turning every failure into a non-zero exit."""
    try:
        run(Corner.from_environment())
    except (BenchError, SimulationError, measure.MeasurementError, search.SearchError) as error:
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
