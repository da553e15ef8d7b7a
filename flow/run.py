#!/usr/bin/env python3
"""trim_sar through the stock OpenROAD flow for ihp-sg13g2 in a work folder, then its sign-off figures."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIB_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNER_LIBS = {
    "slow": LIB_DIR / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": LIB_DIR / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
SUBDIR = Path("ihp-sg13g2") / "trim_sar" / "base"
ORFS_FOLDERS = ("logs", "objects", "reports", "results")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: can't be read ({error.strerror})") from None


def route_violations(drc_report, route_log):
    """Violations left by detailed routing: the entries of its DRC report, which must agree with the
    router's last 'Number of violations' (the report is empty when there are none)."""
    report = read(drc_report)
    entries = len(re.findall(r"^violation type:", report, re.M))
    if report.strip() and not entries:
        raise FlowError(f"{drc_report}: no 'violation type:' entry in a report that is not empty")
    counts = re.findall(r"Number of violations = (\d+)\.", read(route_log))
    if not counts:
        raise FlowError(f"{route_log}: no 'Number of violations' from detailed routing")
    if int(counts[-1]) != entries:
        raise FlowError(f"{drc_report} lists {entries} violations, {route_log} ends with {counts[-1]}")
    return entries


def keyed(path, names):
    """Figures from lines 'name value' of a report written by this flow's Tcl, each named once."""
    found = {}
    for line in read(path).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in names:
            if words[0] in found:
                raise FlowError(f"{path}: {words[0]} given twice")
            if not re.fullmatch(NUMBER, words[1]):
                raise FlowError(f"{path}: {words[0]} is '{words[1]}', not a number")
            value = float(words[1])
            # OpenSTA gives a huge slack where no path is timed
            if not math.isfinite(value) or abs(value) > 1e6:
                raise FlowError(f"{path}: {words[0]} is {words[1]}, no timed path")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return found


def antenna_violations(path):
    value = keyed(path, ["antenna_violations"])["antenna_violations"]
    if value != int(value) or value < 0:
        raise FlowError(f"{path}: antenna_violations is {value}, not a count")
    return int(value)


def slacks(path):
    return keyed(path, ["setup_slack_ns", "hold_slack_ns"])


def routed_mismatches(results, work, env):
    """Cycles in which the routed netlist's outputs differ from the RTL's under the same random inputs,
    compared in Icarus with the platform's cell models."""
    routed = work / "trim_sar_routed.v"
    text = read(results / "6_final.v")
    if not re.search(r"^module trim_sar\b", text, re.M):
        raise FlowError(f"{results / '6_final.v'}: no module trim_sar")
    routed.write_text(re.sub(r"^module trim_sar\b", "module trim_sar_routed", text, flags=re.M))
    simulation = work / "trim_sar_routed.vvp"
    run(["iverilog", "-g2012", "-o", simulation, HERE / "trim_sar_routed_tb.sv", ROOT / "rtl" / "trim_sar.sv", routed,
         FLOW_HOME / "platforms" / "ihp-sg13g2" / "verilog" / "sg13g2_stdcell.v"], work / "routed_compile.log", env, work)
    log = work / "routed_sim.log"
    run(["vvp", "-n", simulation], log, env, work)
    figures = keyed(log, ["compared", "mismatches"])
    if figures["compared"] < 1000:
        raise FlowError(f"{log}: only {figures['compared']:.0f} cycles compared")
    return int(figures["mismatches"])


def run(command, log, env, cwd):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode:
        tail = read(log).splitlines()[-30:]
        raise FlowError(f"{' '.join(map(str, command))} exited {done.returncode}; see {log}:\n" + "\n".join(tail))


def check_work(work):
    for place, allowed in ((FLOW_HOME.resolve(), None), (ROOT, ROOT / "build")):
        if work == place or place in work.parents:
            if allowed is None or not (work == allowed or allowed in work.parents):
                raise FlowError(f"{work}: the flow works outside {place}" + (f" (or under {allowed})" if allowed else ""))


def main(argv):
    if len(argv) > 2:
        raise FlowError("usage: run.py [WORK]")
    work = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not work:
        raise FlowError("no work folder: give one, or set SIGNOFF_DIR")
    work = Path(work).resolve()
    check_work(work)
    work.mkdir(parents=True, exist_ok=True)
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(FLOW_HOME), WORK_HOME=str(work),
               TRIM_SAR_SDC=str(HERE / "trim_sar.sdc"))
    start = time.monotonic()
    run(["make", "-f", FLOW_HOME / "Makefile", f"DESIGN_CONFIG={HERE / 'config.mk'}", f"WORK_HOME={work}",
         f"FLOW_HOME={FLOW_HOME}"], work / "flow.log", env, work)
    minutes = (time.monotonic() - start) / 60

    results = work / "results" / SUBDIR
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name}: the flow left no {name}")
    routed = route_violations(work / "reports" / SUBDIR / "5_route_drc.rpt", work / "logs" / SUBDIR / "5_2_route.log")

    report = work / "antennas.rpt"
    report.unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", HERE / "antennas.tcl"], work / "antennas.log",
        dict(env, RESULTS=str(results), OUT=str(report)), work)
    antennas = antenna_violations(report)

    corners = {}
    for corner, lib in CORNER_LIBS.items():
        report = work / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        run(["openroad", "-exit", "-no_init", HERE / "final_timing.tcl"], work / f"timing_{corner}.log",
            dict(env, RESULTS=str(results), CORNER=corner, LIB=str(lib), OUT=str(report)), work)
        corners[corner] = slacks(report)

    mismatches = routed_mismatches(results, work, env)
    if mismatches:
        raise FlowError(f"the routed netlist differs from the RTL in {mismatches} cycles; see {work / 'routed_sim.log'}")

    for corner, figures in corners.items():
        print(f"corner {corner}: setup slack {figures['setup_slack_ns']:.4f} ns, "
              f"hold slack {figures['hold_slack_ns']:.4f} ns (OpenRCX parasitics, 5 % derate)")
    print(f"routed_mismatches = {mismatches}")
    print(f"route_violations = {routed}")
    print(f"antenna_violations = {antennas}")
    print(f"violations = {routed + antennas}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.4f}")
    print(f"flow: {minutes:.1f} minutes in {work}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
