#!/usr/bin/env python3
"""latos_cal through the kit's stock OpenROAD flow, with its violations and worst slack at slow and fast."""

import argparse
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

DESIGN = "latos_cal"
PLATFORM = "ihp-sg13g2"
MAKE_TIMEOUT_S = 3600          # the whole make; the flow takes about two minutes
STA_TIMEOUT_S = 600
LIBS = {
    "slow": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def fail(message):
    print(f"latos_flow: FAIL: {message}", flush=True)
    sys.exit(1)


def run(cmd, log, timeout, env, cwd=None):
    """Run cmd in its own process group, its output into log; kill the group on time-out."""
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                start_new_session=True)
        try:
            return proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGTERM)
            try:
                proc.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
            raise FlowError(f"{cmd[0]} timed out after {timeout} s (see {log})")


def tail(path, lines=25):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as err:
        raise FlowError(f"cannot parse {path}: {err}")


def metric(data, key, path, kind=float):
    if key not in data:
        raise FlowError(f"{key} missing from {path}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    if kind is int:
        if value != int(value):
            raise FlowError(f"{key} in {path} is not a count: {value!r}")
        return int(value)
    return float(value)


def last_match(pattern, path, what, convert=float):
    """The value on the last line that matches pattern; that value must parse."""
    matches = re.findall(pattern, need(path).read_text(errors="replace"), re.MULTILINE)
    if not matches:
        raise FlowError(f"no {what} in {path}")
    try:
        return convert(matches[-1].strip())
    except ValueError:
        raise FlowError(f"cannot parse {what} in {path}: {matches[-1]!r}")


def route_figures(logs, reports):
    """Detailed-route DRC and the antenna check after it, each read two ways that must agree."""
    route_log = logs / "5_2_route.log"
    route_json = logs / "5_2_route.json"
    drc_log = last_match(r"\[INFO DRT-0199\]\s+Number of violations = (.*?)\.?\s*$", route_log,
                         "detailed router's final violation count", int)
    data = read_json(route_json)
    drc_metric = metric(data, "detailedroute__route__drc_errors", route_json, int)
    if drc_log != drc_metric:
        raise FlowError(f"router log says {drc_log} violations, its metrics {drc_metric}")
    drc_report = need(reports / "5_route_drc.rpt").read_text(errors="replace")
    drc_listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if drc_listed != drc_log:
        raise FlowError(f"5_route_drc.rpt lists {drc_listed} violations, the router {drc_log}")

    # check_antennas after the last detailed route (the last ANT lines of the route log)
    ant_nets = last_match(r"\[INFO ANT-0002\] Found (.*) net violations", route_log,
                          "antenna net count", int)
    ant_pins = last_match(r"\[INFO ANT-0001\] Found (.*) pin violations", route_log,
                          "antenna pin count", int)
    need(reports / "drt_antennas.log")
    ant_metric = metric(data, "detailedroute__antenna__violating__nets", route_json, int)
    if ant_metric != ant_nets:
        raise FlowError(f"route log says {ant_nets} antenna nets, its metrics {ant_metric}")
    return {"drc_violations": drc_log, "antenna_nets": ant_nets, "antenna_pins": ant_pins}


def final_figures(logs, reports):
    """OpenROAD's final report and metrics: size, and the flow's own multi-corner slack."""
    rpt = reports / "6_finish.rpt"
    flow_setup = last_match(r"^worst slack max (.*)$", rpt, "worst setup slack")
    path = logs / "6_report.json"
    data = read_json(path)
    return {
        "cell_count": metric(data, "finish__design__instance__count__stdcell", path, int),
        "area_um2": metric(data, "finish__design__instance__area__stdcell", path),
        "core_area_um2": metric(data, "finish__design__core__area", path),
        "die_area_um2": metric(data, "finish__design__die__area", path),
        "flow_setup_ws_ns": flow_setup,
        "flow_hold_ws_ns": metric(data, "finish__timing__hold__ws", path),
    }


def corner_slack(root, flow_home, results, work, corner, env):
    lib = need(flow_home / LIBS[corner])
    report = work / f"sta_{corner}.rpt"
    log = work / f"sta_{corner}.log"
    sta_env = dict(env, LATOS_ODB=str(need(results / "6_final.odb")),
                   LATOS_SPEF=str(need(results / "6_final.spef")), LATOS_LIB=str(lib),
                   LATOS_SDC=str(need(root / "flow/constraint.sdc")), LATOS_CORNER=corner,
                   LATOS_REPORT=str(report))
    cmd = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2",
           str(root / "flow/sta.tcl")]
    rc = run(cmd, log, STA_TIMEOUT_S, sta_env)
    text = log.read_text(errors="replace")
    if rc != 0 or "LATOS_STA done" not in text:
        raise FlowError(f"OpenSTA at {corner} failed (exit {rc}):\n{tail(log)}")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"OpenSTA at {corner} reported an error:\n{tail(log)}")
    values = {}
    for key in ("setup", "hold", "setup_tns", "hold_tns", "endpoints"):
        found = re.findall(rf"^LATOS_STA {key} ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"cannot read {key} at {corner} from {log}")
        values[key] = float(found[0])
    if values["endpoints"] <= 0:
        raise FlowError(f"no timing endpoints at {corner}")
    # every net that drives a load must carry the extracted parasitics
    ann = need(Path(str(report) + ".annotation")).read_text()
    partial = re.search(r"Found (\d+) partially unannotated drivers", ann)
    if partial is None or int(partial.group(1)) != 0:
        raise FlowError(f"parasitics partly unannotated at {corner}: {ann.strip()}")
    # check_setup: no unclocked register, unconstrained endpoint or loop
    setup_check = need(Path(str(report) + ".check_setup")).read_text().strip()
    if setup_check:
        raise FlowError(f"check_setup at {corner} is not clean:\n{setup_check}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", default="build/flow/latos_cal",
                        help="work folder under build/, emptied first (default %(default)s)")
    args = parser.parse_args()

    root = Path.cwd().resolve()
    if not (root / "rtl/latos_cal.sv").is_file() or not (root / "flow/config.mk").is_file():
        fail(f"start in the project's root (no rtl/latos_cal.sv or flow/config.mk in {root})")
    work = (root / args.work).resolve()
    if (root / "build") not in work.parents:
        fail(f"the work folder {work} must lie under {root / 'build'}")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")).resolve()
    if not (flow_home / "Makefile").is_file():
        fail(f"no ORFS Makefile in {flow_home}")

    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    env = dict(os.environ, LATOS_ROOT=str(root), FLOW_HOME=str(flow_home))
    # no stray ORFS variables from the caller's environment
    for var in ("DESIGN_CONFIG", "WORK_HOME", "FLOW_VARIANT", "PLATFORM", "DESIGN_NAME"):
        env.pop(var, None)
    make_log = work / "make.log"
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root / 'flow/config.mk'}",
           f"WORK_HOME={work}", f"LATOS_ROOT={root}", "finish"]
    print(f"latos_flow: {' '.join(cmd)} (log {make_log.relative_to(root)})", flush=True)
    start = time.monotonic()
    try:
        rc = run(cmd, make_log, MAKE_TIMEOUT_S, env)
        minutes = (time.monotonic() - start) / 60
        if rc != 0:
            raise FlowError(f"the flow failed (make exit {rc}):\n{tail(make_log)}")

        sub = Path(PLATFORM) / DESIGN / "base"
        logs, reports, results = work / "logs" / sub, work / "reports" / sub, work / "results" / sub
        need(results / "6_final.gds")
        figures = route_figures(logs, reports)
        figures.update(final_figures(logs, reports))
        slack = {corner: corner_slack(root, flow_home, results, work, corner, env)
                 for corner in ("slow", "fast")}
    except FlowError as err:
        fail(str(err))

    print(f"latos_flow: reports in {work.relative_to(root)}", flush=True)
    violations = figures["drc_violations"] + figures["antenna_nets"]
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slack.values()):.4f}")
    for corner, values in slack.items():
        print(f"setup_slack_{corner}_ns = {values['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold']:.4f}")
        print(f"setup_tns_{corner}_ns = {values['setup_tns']:.4f}")
        print(f"hold_tns_{corner}_ns = {values['hold_tns']:.4f}")
    for name in ("drc_violations", "antenna_nets", "antenna_pins", "cell_count"):
        print(f"{name} = {figures[name]}")
    for name in ("area_um2", "core_area_um2", "die_area_um2", "flow_setup_ws_ns", "flow_hold_ws_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"flow_minutes = {minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
