# ============================================================================
#  test_well_junction.py  p-well junction added to an extraction
# ============================================================================

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "layout" / "well_junction.py"
spec = importlib.util.spec_from_file_location("well_junction", SCRIPT)
well_junction = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_junction)

CASE = ROOT / "tests" / "cases" / "well_junction"


def run(tmp_path, gds=CASE / "islands.gds.txt", netlist=CASE / "core.spice", kit=CASE / "kit", bias=None):
    target = tmp_path / "out.spice"
    options = [] if bias is None else ["--bias", str(bias)]
    well_junction.main([str(gds), str(netlist), str(target), "--kit", str(kit), *options])
    return target.read_text().splitlines()


def capacitors(lines):
    return {line.split()[1]: (line.split()[2], float(line.split()[3])) for line in lines if line.startswith("CWELL")}


def test_known_islands_give_known_capacitance(tmp_path):
    lines = run(tmp_path)

    # Each kit term halves at 0.9 V: 300 aF/um2 and 300 aF/um, less 100 aF/um2.
    # S1 has one island of 80 um2 and 36 um, S2 two of 20 um2 and 18 um.
    found = capacitors(lines)
    assert found["s1"] == ("VDD", pytest.approx(80 * 200e-18 + 36 * 300e-18, rel=1e-3))
    assert found["s2"] == ("VDD", pytest.approx(40 * 200e-18 + 36 * 300e-18, rel=1e-3))
    assert lines[-1] == ".ends cell"
    assert lines[-4].startswith("* isolated p-well junction at 0.9 V")
    assert "C0 s1 VSS 1e-15" in lines


def test_buffer_islands_take_their_own_reverse_bias(tmp_path):
    lines = run(tmp_path, gds=CASE / "buffer.gds.txt", netlist=CASE / "buffer.spice", bias=0.76)

    # OUTP and OUTN each have two islands of 64 um2 and 32 um; OUTP's metal2
    # crosses OUTN's metal1 without joining it
    bottom = 600e-18 / (1 + 0.76 / 0.3) ** 0.5 - 100e-18
    side = 600e-18 / (1 + 0.76 / 0.9)
    found = capacitors(lines)
    assert set(found) == {"OUTP", "OUTN"}
    for net in ("OUTP", "OUTN"):
        assert found[net] == ("VDD", pytest.approx(128 * bottom + 64 * side, rel=1e-3))
    assert lines[-4].startswith("* isolated p-well junction at 0.76 V")
    assert lines[-1] == ".ends buffer"


def test_a_bias_that_is_not_reverse_fails(tmp_path):
    for bias in (0, -0.2):
        with pytest.raises(SystemExit):
            run(tmp_path, gds=CASE / "buffer.gds.txt", netlist=CASE / "buffer.spice", bias=bias)


def test_via_on_a_mim_plate_does_not_join_the_plates(tmp_path):
    # S2's metal3 carries a MIM whose top plate is TP on metal4
    assert set(capacitors(run(tmp_path))) == {"s1", "s2"}


def test_kit_numbers_come_from_the_tt_corner_and_the_first_extraction_style():
    junction, extracted = well_junction.kit_junction(CASE / "kit")
    assert junction["cj"] == pytest.approx(600e-18)
    assert junction["cjsw"] == pytest.approx(600e-18)
    assert (junction["pb"], junction["mj"], junction["php"], junction["mjsw"]) == (0.3, 0.5, 0.9, 1.0)
    assert extracted == pytest.approx(100e-18)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path, gds=tmp_path / "absent.gds")
    with pytest.raises(SystemExit):
        run(tmp_path, netlist=tmp_path / "absent.spice")
    for part in (well_junction.DIODE_CARD, well_junction.CORNER_CARD, well_junction.MAGIC_TECH):
        kit = tmp_path / "kit"
        shutil.rmtree(kit, ignore_errors=True)
        shutil.copytree(CASE / "kit", kit)
        (kit / part).unlink()
        with pytest.raises(SystemExit):
            run(tmp_path, kit=kit)


def test_garbled_inputs_fail(tmp_path):
    def edited(path, old, new):
        copy = tmp_path / path.name
        text = path.read_text()
        assert old in text
        copy.write_text(text.replace(old, new))
        return copy

    card = CASE / "kit" / well_junction.DIODE_CARD
    for old, new in (("+ mjsw = 1.0\n", ""), ("0.0004*1e-12", "0.0004*le-12")):
        kit = tmp_path / "kit"
        shutil.rmtree(kit, ignore_errors=True)
        shutil.copytree(CASE / "kit", kit)
        shutil.copy(edited(card, old, new), kit / well_junction.DIODE_CARD)
        with pytest.raises(SystemExit):
            run(tmp_path, kit=kit)

    # labels moved off their metal, a truncated file, no deep n-well
    gds = CASE / "islands.gds.txt"
    for label in ("XY 4500: 4500\nSTRING S1", "XY 36500: 16500\nSTRING VDD"):
        with pytest.raises(SystemExit):
            run(tmp_path, gds=edited(gds, label, label.replace(label.split("\n")[0], "XY 1000: 15000")))
    truncated = tmp_path / "truncated.gds.txt"
    truncated.write_text(gds.read_text()[:300])
    with pytest.raises(SystemExit):
        run(tmp_path, gds=truncated)
    with pytest.raises(SystemExit):
        run(tmp_path, gds=edited(gds, "LAYER 64 \nDATATYPE 18", "LAYER 63 \nDATATYPE 18"))
    with pytest.raises(SystemExit):
        run(tmp_path, netlist=edited(CASE / "core.spice", "X1 VDD TP s2 s2", "X1 VDD TP s3 s3"))
