#!/usr/bin/env python3
# ==============================================================================
# seqflow.py  Trim sequencer through the stock flow, and its figures
# ==============================================================================

import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
THREADS  = 3
STAGES   = "sky130hd/hv_trimseq/base"
CORNERS  = ("slow", "fast")
LOG_TAIL = 40


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")

    # The flow's stages do not depend on config.mk, so a stale folder would
    # hand back old results. Start from an empty one.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-f", str(Path(flow_home, "Makefile")),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}", "finish"]
    log_path = work / "flow.log"
    start = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    minutes = (time.monotonic() - start) / 60.0

    if status != 0:
        lines = log_path.read_text(errors="replace").splitlines()
        sys.stderr.write("\n".join(lines[-LOG_TAIL:]) + "\n")
        raise FlowError(f"the flow exited with status {status}, see {log_path}")
    return minutes


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def read_metrics(path):
    if not path.is_file():
        raise FlowError(f"missing metrics file {path}")
    return json.loads(path.read_text())


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path.name} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path.name}: {key} is not a number ({value!r})")
    return value


def drc_markers(path):
    """Markers left in the detailed router's final report."""
    if not path.is_file():
        raise FlowError(f"missing routing DRC report {path}")
    text = path.read_text(errors="replace")
    return sum(1 for line in text.splitlines()
               if line.strip().startswith("violation type"))


def corner_slack(path):
    """Worst slack over every path group, for each corner and delay type."""
    if not path.is_file():
        raise FlowError(f"missing corner slack report {path}")
    slack = {}
    current = None
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "corner":
            current = (fields[1], fields[2])
            slack[current] = []
        elif current and len(fields) == 2 and fields[0] != "Group":
            try:
                slack[current].append(float(fields[1]))
            except ValueError:
                raise FlowError(f"{path.name}: unreadable line '{line}'")
    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            values = slack.get((corner, delay))
            if not values:
                raise FlowError(f"{path.name} has no {delay} slack at {corner}")
            worst[(corner, delay)] = min(values)
    return worst


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(work):
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)
    markers = drc_markers(reports / "5_route_drc.rpt")
    if markers != drc:
        raise FlowError(f"5_route_drc.rpt holds {markers} markers, "
                        f"the route metrics {drc}")

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    setup_all = metric(final, "finish__timing__setup__ws", final_path)
    hold_all = metric(final, "finish__timing__hold__ws", final_path)

    worst = corner_slack(reports / "6_corner_slack.rpt")
    setup = min(worst[(corner, "max")] for corner in CORNERS)
    hold = min(worst[(corner, "min")] for corner in CORNERS)

    # Both reports come from the same session, so they must agree
    for name, own, flow in (("setup", setup, setup_all), ("hold", hold, hold_all)):
        if abs(own - flow) > 1e-3:
            raise FlowError(f"{name} slack {own} from the corner report, "
                            f"{flow} from the flow's metrics")

    values = [
        ("route_violations", int(drc + antenna)),
        ("drc_markers",      int(drc)),
        ("antenna_nets",     int(antenna)),
        ("setup_slack_ns",   setup),
        ("hold_slack_ns",    hold),
    ]
    for corner in CORNERS:
        values.append((f"setup_slack_{corner}_ns", worst[(corner, "max")]))
        values.append((f"hold_slack_{corner}_ns", worst[(corner, "min")]))
    values += [
        ("area_um2",      metric(final, "finish__design__die__area", final_path)),
        ("core_area_um2", metric(final, "finish__design__core__area", final_path)),
        ("cell_count",    int(metric(final, "finish__design__instance__count__stdcell",
                                     final_path))),
    ]
    return values


def main():
    run_folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "seqflow")
    work = Path(run_folder).resolve() / "orfs"
    try:
        minutes = run_flow(work)
        values = figures(work)
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1

    values.append(("flow_minutes", round(minutes, 2)))
    width = max(len(name) for name, _ in values)
    for name, value in values:
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name:<{width}} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
