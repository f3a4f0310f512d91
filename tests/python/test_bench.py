# =====================================================================

#  test_bench.py         back-off rule, window and pin coding of the benches
# =====================================================================


import math

import pytest

from qtank import bench


def test_backoff_follows_the_rtl_parameter():
    assert bench.BACKOFF == 16
    assert bench.backoff_code(36) == 36 - (36 * 16) // 32 == 18
    assert bench.backoff_code(23) == 23 - 11
    assert bench.backoff_code(40) == 40 - 20


def test_backoff_rounds_the_step_down():
    # 37 * 16 / 32 = 18.5, so the step is 18, never 19
    assert bench.backoff_code(37) == 19


@pytest.mark.parametrize("onset, expected", [(11, True), (12, False), (56, False), (57, True), (0, True), (64, True)])
def test_sequencer_window(onset, expected):
    assert bench.sequencer_error(onset) is expected


@pytest.mark.parametrize("onset, room", [(36, (23, 19)), (17, (4, 38)), (51, (38, 4)), (12, (-1, 43))])
def test_window_room_on_each_side(onset, room):
    assert bench.window_room(onset) == room


@pytest.mark.parametrize("temp, loss, quality", [(27, 1.0, 8.0), (85, 1.200477, 6.6640), (-40, 0.762133, 10.4969)])
def test_metal_coil_follows_the_kit_coefficients(temp, loss, quality):
    assert bench.metal_coil_loss(temp, 3.5e-3) == pytest.approx(loss, abs=1e-6)
    assert bench.coil_q(bench.metal_coil_loss(temp, 3.5e-3)) == pytest.approx(quality, abs=1e-4)


def test_metal_coil_law_terms():
    # tc2 alone bends both ends down, tc1 alone is linear and odd about 27 C
    assert bench.metal_coil_loss(127, 0.0, -1e-5) == pytest.approx(0.9)
    assert bench.metal_coil_loss(-73, 0.0, -1e-5) == pytest.approx(0.9)
    assert bench.metal_coil_loss(127, 2e-3, 0.0) == pytest.approx(1.2)
    assert bench.metal_coil_loss(-73, 2e-3, 0.0) == pytest.approx(0.8)


def test_metal_coil_without_loss_fails():
    with pytest.raises(bench.BenchError):
        bench.metal_coil_loss(-300, 3.5e-3)
    with pytest.raises(bench.BenchError):
        bench.metal_coil_loss(85, math.nan)


def test_corner_parameter_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_COIL_TC", raising=False)
    assert bench.corner_parameter("coil_tc") is None
    monkeypatch.setenv("SIGNOFF_COIL_TC", "0.0035")
    assert bench.corner_parameter("coil_tc") == 0.0035
    for garbled in ("", "3.5e-3x", "nan", "inf"):
        monkeypatch.setenv("SIGNOFF_COIL_TC", garbled)
        with pytest.raises(bench.BenchError, match="coil_tc"):
            bench.corner_parameter("coil_tc")


def test_bits_are_msb_first():
    assert bench.bits(5, 6) == [0, 0, 0, 1, 0, 1]
    assert bench.bits(32, 6) == [1, 0, 0, 0, 0, 0]
    assert bench.bits(1, 5) == [0, 0, 0, 0, 1]


def netlist_of(tmp_path, cells=bench.CELLS):
    path = tmp_path / "n"
    path.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))
    return path


def test_deck_sets_each_pin_level(tmp_path):
    corner = bench.Corner("tt", 1.8, 27, tmp_path / "h", netlist_of(tmp_path), tmp_path)
    text = bench.deck(corner, "test", qcode=33, tune=2)
    assert "VQ5 lq5 0 dc 1.8" in text and "VQ0 lq0 0 dc 1.8" in text
    assert "VQ1 lq1 0 dc 0.0" in text
    assert "VT1 lt1 0 dc 1.8" in text and "VT0 lt0 0 dc 0.0" in text


def test_default_load_keeps_the_deck_text(tmp_path, cases):
    corner = bench.Corner("tt", 1.8, 27, tmp_path / "h", netlist_of(tmp_path), tmp_path)
    expected = ((cases / "deck_default.cir").read_text()
                .replace("{folder}", str(tmp_path)).replace("{root}", str(bench.ROOT)))
    assert bench.deck(corner, "default deck") == expected
    assert bench.deck(corner, "default deck", load=100.0, load_farad=0.0) == expected


def test_open_output_has_no_load_resistor(tmp_path):
    corner = bench.Corner("tt", 1.8, 27, tmp_path / "h", netlist_of(tmp_path), tmp_path)
    text = bench.deck(corner, "test", load=None)
    assert "RLD" not in text and "CLD" not in text
    assert "RSP  sp inp 50.0" in text


def test_capacitance_goes_across_the_load(tmp_path):
    corner = bench.Corner("tt", 1.8, 27, tmp_path / "h", netlist_of(tmp_path), tmp_path)
    text = bench.deck(corner, "test", load=200.0, load_farad=0.5e-12)
    assert "RLD  outp outn 200.0\n" in text
    assert "CLD  outp outn 5e-13\n" in text
    text = bench.deck(corner, "test", load=None, load_farad=1e-12)
    assert "RLD" not in text and "CLD  outp outn 1e-12\n" in text


def test_deck_coil_loss_follows_the_header(tmp_path):
    corner = bench.Corner("tt", 1.8, 27, tmp_path / "h", netlist_of(tmp_path), tmp_path)
    default = bench.deck(corner, "test")
    assert ".param coil_loss" not in default.split(f".include {corner.header}\n")[1]
    text = bench.deck(corner, "test", coil_loss=1.23)
    assert text.replace(".param coil_loss = 1.23\n", "") == default
    assert text.index(".param coil_loss = 1.23") > text.index(f".include {corner.header}")
    assert text.index(".param coil_loss = 1.23") < text.index("XDUT")


def test_figure_refuses_a_missing_value(capsys):
    bench.figure("gain_db", 3.25)
    assert capsys.readouterr().out == "gain_db = 3.25\n"
    for bad in (math.nan, math.inf, None):
        with pytest.raises(bench.BenchError):
            bench.figure("gain_db", bad)


def test_corner_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(bench.BenchError, match="not run by signoff"):
        bench.Corner.from_environment()


def test_cells_left_out_come_from_their_schematics(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "qtank_gm.spice").write_text("")
    netlist = netlist_of(tmp_path, [cell for cell in bench.CELLS if cell != "qtank_gm"])
    assert bench.schematic_includes(netlist) == f".include {tmp_path}/build/xschem/qtank_gm.spice\n"
    assert bench.schematic_includes(netlist_of(tmp_path)) == ""


def test_a_cell_with_no_netlist_anywhere_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    netlist = netlist_of(tmp_path, ["QTANK_CORE"])
    with pytest.raises(bench.BenchError, match="qtank_gm"):
        bench.schematic_includes(netlist)


DAC_NETLIST = """.subckt qtank_gm a b
XM1 a b c d sky130_fd_pr__nfet_01v8 W=1
.ends
.subckt qtank_dac QCODE1 QCODE0 IDAC QBIAS VDD VSS
XMU1 A1 PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=16
XMS1 B1 QCODE1 QBIAS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15
+ W=2 nf=1
XMS0 B0 QCODE0 QBIAS VSS
+ sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


def test_dac_output_is_the_devices_on_qbias(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    netlist = tmp_path / "n"
    netlist.write_text(DAC_NETLIST)
    assert bench.dac_output_vectors(netlist) == [
        "@m.xdut.xdac.xms1.msky130_fd_pr__nfet_01v8_lvt[id]",
        "@m.xdut.xdac.xms0.msky130_fd_pr__nfet_01v8[id]"]


def test_dac_output_from_the_schematic_when_left_out(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    (tmp_path / "build" / "xschem").mkdir(parents=True)
    (tmp_path / "build" / "xschem" / "qtank_dac.spice").write_text(DAC_NETLIST)
    assert len(bench.dac_output_vectors(netlist_of(tmp_path, ["qtank_gm"]))) == 2


def test_dac_without_switches_or_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError, match="no subcircuit qtank_dac"):
        bench.dac_output_vectors(netlist_of(tmp_path, ["qtank_gm"]))
    netlist = tmp_path / "m"
    netlist.write_text(".subckt qtank_dac QBIAS VSS\nR1 QBIAS VSS 1k\n.ends\n")
    with pytest.raises(bench.BenchError, match="no device"):
        bench.dac_output_vectors(netlist)
