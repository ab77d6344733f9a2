import re
import subprocess
import sys

import balance
import codes
from deck import ROOT, LaneError
from lane_run import LANE_DQ

MODEL = ROOT / "build/model/cliveq_model"


def run_model(folder, parameters, *extra, prefix=""):
    """The C++ link model on the parameter file, its figures printed as this bench's under the prefix, and its exit
    status."""
    if not MODEL.is_file():
        raise LaneError(f"the link model {MODEL.relative_to(ROOT)} is not built (make model), so the model bench "
                        "cannot run")
    done = subprocess.run([str(MODEL), "--params", str(parameters), "--out", str(folder), *extra], capture_output=True,
                          text=True)
    sys.stdout.write(re.sub(r"(?m)^(\w+ = )", rf"{prefix}\1", done.stdout) if prefix else done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        print(f"model failed: cliveq_model exited with status {done.returncode}", file=sys.stderr)
    return done.returncode


def model_codes(folder, parameters):
    """Codes that the logic trained on the model, the model's figures printed with the prefix model_."""
    status = run_model(folder, parameters, prefix="model_")
    if status != 0:
        raise LaneError(f"the link model exited with status {status}, so there are no trained codes")
    values = codes.read(folder / "codes.txt")
    chosen = codes.for_dq(values, LANE_DQ)
    print(f"note: codes of DQ {LANE_DQ} trained by the logic on the model (tap {chosen['tap']}, reference "
          f"{chosen['ref']:+d}, strobe {chosen['strobe']}), and its pattern with DQ {LANE_DQ - 1} and DQ {LANE_DQ + 1} "
          "as aggressors a and b")
    return chosen


def lane_model(folder, parameters, chosen, eye_bits, monitor_bits=None):
    """The model's eye of the lane's DQ over the bits that the lane folded, and the model's monitor on the lane's
    monitor bits and codes where given, from a second model run, which must train to the same codes."""
    again = folder / "model_eye"
    again.mkdir(exist_ok=True)
    extra = []
    if monitor_bits:
        requests = again / "lane_monitor_bits.txt"
        requests.write_text("".join(f"{bit} {code}\n" for bit, code in monitor_bits))
        extra = ["--lane-monitor", str(requests)]
        (again / "lane_monitor.txt").unlink(missing_ok=True)
    done = subprocess.run([str(MODEL), "--params", str(parameters), "--out", str(again), "--lane-dq", str(LANE_DQ),
                           "--lane-bits", f"{eye_bits[0]}:{eye_bits[1]}", *extra], capture_output=True, text=True)
    if again.is_dir():
        (again / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LaneError(f"the link model's eye run exited with status {done.returncode}: {done.stderr.strip()}")
    values = codes.read(again / "codes.txt", lane=True)
    if codes.for_dq(values, LANE_DQ) != chosen:
        raise LaneError("the link model's eye run trained other codes than its first run")
    if values["lane_dq"] != LANE_DQ or tuple(values["lane_bits"]) != tuple(eye_bits):
        raise LaneError("the link model's eye run names another DQ or other bits")
    rows = balance.read_model_bits(again / "lane_monitor.txt") if monitor_bits else None
    return 1e3 * values["lane_eye_height_v"], rows
