# ============================================================================
#  startup.py            start-up of the self-biased DAC reference
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, measure
from qtank.ngspice import Session

RAMPS   = (100e-9, 10e-6)     # supply and reference rise times
SETTLE  = 2e-6                # after the ramp
WINDOW  = 100e-9              # ten ripple periods at the end
STEP    = 0.5e-9
SETTLED = 0.02                # share of the final current


def deck(corner, title, supply, reference, extra="", coiltc=0, vdd=None):
    """The bias with the DAC at code 0 as its load, and the DAC's reference
    current through VIDAC. The select pins sit at vdd, the corner's unless
    given."""
    high = corner.vdd if vdd is None else vdd
    select = "".join(f"VC{bit}   c{bit} 0 dc {level * high}\n"
                     for bit, level in zip((1, 0), bench.bits(coiltc, bench.COILTC_BITS)))
    return f"""* ikat_qtank start-up bench, {title}
.include {corner.header}
.include {corner.netlist}
{bench.schematic_includes(corner.netlist)}
{supply}
{reference}
{select}VLOW  low 0 dc 0
XBIAS iref nbias idac_bias c1 c0 vdd 0 qtank_bias
VIDAC idac idac_bias 0
XDAC  low low low low low low idac qbias vdd 0 qtank_dac
RQB   qbias 0 10k
{extra}
.end
"""


def run(corner):
    session = Session()

    # operating point from the zero state, without ripple
    vdd = corner.vdd
    session.load(deck(corner, "operating point", f"VSUP  vdd 0 dc {vdd}", f"IREF  vdd iref dc {bench.IREF_A}",
                      f".nodeset v(xbias.gn)=0 v(xbias.gp)={vdd}"))
    session.run("op")
    target = float(session.vector("vidac#branch")[0].real)
    if not target > 1e-6:
        raise bench.BenchError(f"the DAC reference is {target * 1e6:.3g} uA at its operating point")
    bench.figure("idac_op_ua", target * 1e6)

    # change over the supply range, for the flat coil and the top-metal select
    for coiltc, suffix in ((0, ""), (2, "_coiltc2")):
        current = {}
        for vdd in bench.SUPPLY_RANGE:
            session.load(deck(corner, f"operating point at {vdd} V", f"VSUP  vdd 0 dc {vdd}",
                              f"IREF  vdd iref dc {bench.IREF_A}", coiltc=coiltc, vdd=vdd))
            session.run("op")
            current[vdd] = float(session.vector("vidac#branch")[0].real)
        low, high = (current[vdd] for vdd in bench.SUPPLY_RANGE)
        if coiltc == 0:
            bench.figure("idac_low_ua", low * 1e6)
            bench.figure("idac_high_ua", high * 1e6)
        bench.figure(f"idac_supply{suffix}_pct", abs(high / low - 1) * 100)

    # power-up transients
    errors = []
    for ramp in RAMPS:
        # supply and bench reference rise together from zero, the ripple on top
        rise = f"min(time/{ramp},1)"
        session.load(deck(corner, f"{ramp * 1e6:g} us power-up",
                          f"BSUP  vdd 0 v = {vdd}*{rise} + {bench.RIPPLE_V}*sin(2*pi*{bench.RIPPLE_HZ}*time)",
                          f"BREF  vdd iref i = {bench.IREF_A}*{rise}"))
        stop = ramp + SETTLE
        # Gear, because the trapezoidal rule rings at the DAC's IDAC node and
        # reads several times the true ripple there
        session.run("option method=gear")
        session.run(f"tran {STEP} {stop} 0 {STEP} uic")
        time = session.vector("time").real
        current = session.vector("vidac#branch").real
        if time[-1] < stop * 0.999:
            raise bench.BenchError(f"the {ramp * 1e6:g} us power-up stopped at {time[-1]:.3g} s")
        # against the operating point, the ripple averaged out
        error, ripple, settle = measure.settling(time, current, target, ramp, 1 / bench.RIPPLE_HZ, SETTLED, WINDOW)
        label = f"{ramp * 1e6:g}us".replace(".", "p")
        bench.figure(f"idac_error_{label}_pct", error)
        bench.figure(f"settle_{label}_us", settle * 1e6)
        bench.figure(f"ripple_{label}_pct", ripple)
        errors.append(error)
    bench.figure("idac_error_pct", max(errors))


bench.main(run)
