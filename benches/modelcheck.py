# ============================================================================
#  modelcheck.py         devices refused by ngspice's model check
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from qtank import bench, ngspice

NODE = "xdut.nbias"


def run(corner):
    folder = corner.folder / "modelcheck"
    folder.mkdir(exist_ok=True)
    deck = folder / "modelcheck.cir"
    log = folder / "modelcheck.log"

    # whole resonator, input quiet, default codes
    deck.write_text(bench.deck(corner, "model check", extra=ngspice.model_check_control(NODE)))

    # signoff's start-up file sets ng_nomodcheck, so SPICE_USERINIT_DIR is
    # dropped and ngspice reads this folder's .spiceinit instead.
    (folder / ".spiceinit").write_text("\n".join(ngspice.STARTUP) + "\n")
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}

    # stdbuf keeps stderr's lines from landing inside stdout's
    try:
        with log.open("w") as output:
            finished = subprocess.run(["stdbuf", "-oL", ngspice.EXECUTABLE, "-b", deck.name], cwd=folder,
                                      env=environment, stdout=output, stderr=subprocess.STDOUT, check=False)
    except OSError as error:
        raise bench.BenchError(f"cannot start {ngspice.EXECUTABLE}: {error}") from error
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise bench.BenchError(f"cannot read {log}: {error}") from error

    check = ngspice.read_model_check(text, NODE)
    if finished.returncode != 0 and not check.errors:
        raise bench.BenchError(f"ngspice exited with {finished.returncode} and refused no model; see {log}")

    # ngspice stops at the first refused device, so a run counts at most one
    # and a corrected device can uncover the next.
    for device, messages in check.devices.items():
        print(f"model check refused {device}: {'; '.join(messages) or 'no parameter named'}", flush=True)
    bench.figure("model_errors", check.errors)
    if check.voltage is not None:
        bench.figure("nbias_v", check.voltage)


bench.main(run)
