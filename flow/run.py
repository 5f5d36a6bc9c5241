#!/usr/bin/env python3
# ==============================================================================
# run.py  sequencer core through the stock flow, final figures
# ==============================================================================
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = pathlib.Path("ihp-sg13g2") / "sequencer_core" / "base"
KIT_LIB = pathlib.Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"missing report {path.relative_to(ROOT)}")
    return path.read_text()


def figure(text, name):
    found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.M)
    if len(found) != 1:
        fail(f"no {name} in the timing log")
    return float(found[0])


# ------------------------------------------------------------------------------
# Flow from a clean start
# ------------------------------------------------------------------------------
# Yosys's abc hangs under a long TMPDIR, so it gets a short folder of its own.
env = dict(os.environ, TMPDIR=str(WORK / "tmp"))
for folder in ("logs", "objects", "reports", "results"):
    shutil.rmtree(WORK / folder / STAGE, ignore_errors=True)
(WORK / "tmp").mkdir(parents=True, exist_ok=True)

make = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={ROOT}/flow/config.mk",
        f"WORK_HOME={WORK}", "NUM_CORES=2", "finish"]
with open(WORK / "flow.log", "w") as log:
    done = subprocess.run(make, env=env, stdout=log, stderr=subprocess.STDOUT)
if done.returncode != 0:
    fail(f"the flow stopped, see {(WORK / 'flow.log').relative_to(ROOT)}")

results = WORK / "results" / STAGE
reports = WORK / "reports" / STAGE
for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
    if not (results / name).is_file():
        fail(f"the flow left no {name}")

# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------
# The router's DRC report is empty when clean, so the counts come from its
# metrics, and the report must still be there.
read(reports / "5_route_drc.rpt")
metrics = json.loads(read(WORK / "logs" / STAGE / "5_2_route.json"))
counts = {}
for name, key in (("drc", "detailedroute__route__drc_errors"),
                  ("antenna", "detailedroute__antenna__violating__nets")):
    if not isinstance(metrics.get(key), int):
        fail(f"no {key} in 5_2_route.json")
    counts[name] = metrics[key]
    print(f"{name}_violations = {metrics[key]}")
print(f"violations = {sum(counts.values())}")

# ------------------------------------------------------------------------------
# Timing, one corner at a time
# ------------------------------------------------------------------------------
setup, hold = [], []
for corner, lib in CORNERS.items():
    timing_env = dict(env, FLOW_LIB=str(pathlib.Path(env["PDK_ROOT"]) / KIT_LIB / lib),
                      FLOW_ODB=str(results / "6_final.odb"),
                      FLOW_SPEF=str(results / "6_final.spef"),
                      FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"))
    log = WORK / f"timing_{corner}.log"
    with open(log, "w") as out:
        done = subprocess.run(["openroad", "-no_splash", "-exit", "-threads", "1",
                               str(ROOT / "flow" / "slack.tcl")],
                              env=timing_env, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^(\[ERROR|Error)", text, re.M):
        fail(f"timing at the {corner} corner failed, see {log.relative_to(ROOT)}")
    setup.append(figure(text, "setup_slack_ns"))
    hold.append(figure(text, "hold_slack_ns"))
    if max(setup[-1], hold[-1]) > 1e3:
        fail(f"no timed path at the {corner} corner")
    print(f"setup_slack_{corner}_ns = {setup[-1]:.4f}")
    print(f"hold_slack_{corner}_ns = {hold[-1]:.4f}")

print(f"setup_slack_ns = {min(setup):.4f}")
print(f"hold_slack_ns = {min(hold):.4f}")
print(f"area_um2 = {figure(text, 'area_um2'):.1f}")
print(f"cells = {figure(text, 'cells'):.0f}")
print(f"cells_with_fill = {figure(text, 'cells_with_fill'):.0f}")
