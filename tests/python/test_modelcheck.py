# ============================================================================
#  test_modelcheck.py    reading ngspice's model parameter check
# ============================================================================

import os
import subprocess

import pytest

from qtank.ngspice import STARTUP, SimulationError, model_check_control, read_model_check

NODE = "xdut.nbias"


def read(cases, name, node=NODE):
    return read_model_check((cases / name).read_text(), node)


# ----------------------------------------------------------------------------
#  Logs
# ----------------------------------------------------------------------------

def test_refused_pull_up(cases):
    check = read(cases, "modelcheck_refused.log")
    assert check.errors == 1
    assert check.devices == {"m.xdut.xbias.xmsu.msky130_fd_pr__pfet_01v8": ["Pclm = -0.00102272 is not positive."]}
    assert check.voltage is None


# ngspice stops at the first refused device, so this log is put together
# from the lines of two runs, with stderr's lines ahead of stdout's.
def test_two_devices_each_once(cases):
    check = read(cases, "modelcheck_two.log", node="a")
    assert check.errors == 2
    assert sorted(check.devices) == ["m.xa.msky130_fd_pr__pfet_01v8", "m.xb.msky130_fd_pr__pfet_01v8"]
    assert all(messages == ["Pclm = -0.00102272 is not positive."] for messages in check.devices.values())


def test_clean_operating_point(cases):
    check = read(cases, "modelcheck_clean.log")
    assert check.errors == 0
    assert check.voltage == pytest.approx(0.7815041)


def test_check_off_raises(cases):
    with pytest.raises(SimulationError, match="ng_nomodcheck was set"):
        read(cases, "modelcheck_off.log")


def test_missing_echo_raises(cases):
    text = (cases / "modelcheck_clean.log").read_text().replace("modelcheck_nomodcheck 0\n", "")
    with pytest.raises(SimulationError, match="never says"):
        read_model_check(text, NODE)


def test_garbled_or_empty_log_raises(cases):
    with pytest.raises(SimulationError, match="unreadable voltage"):
        read(cases, "modelcheck_garbled.log")
    with pytest.raises(SimulationError, match="never says"):
        read_model_check("", NODE)
    clean = (cases / "modelcheck_clean.log").read_text()
    with pytest.raises(SimulationError, match="no operating point"):
        read_model_check(clean.replace("v(xdut.nbias)", "v(xdut.other)"), NODE)


# ----------------------------------------------------------------------------
#  Control block in ngspice
# ----------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("extra, refused", [("", False), ("set ng_nomodcheck\n", True)])
def test_control_block_reports_the_check(tmp_path, extra, refused):
    (tmp_path / ".spiceinit").write_text("\n".join(STARTUP) + "\n" + extra)
    deck = tmp_path / "divider.cir"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n" + model_check_control("b") + ".end\n")
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    finished = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, env=environment,
                              capture_output=True, text=True, check=False)
    log = finished.stdout + finished.stderr
    if refused:
        with pytest.raises(SimulationError, match="ng_nomodcheck was set"):
            read_model_check(log, "b")
    else:
        assert read_model_check(log, "b").voltage == pytest.approx(0.5)
