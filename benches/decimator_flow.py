"""Decimator through the stock OpenROAD flow at 128 MHz, then timed at the slow and fast corners."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "decimator"
CORES = 2
LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


def fail(message):
    print(f"{Path(sys.argv[0]).stem}: {message}", file=sys.stderr)
    sys.exit(1)


def environment_path(name):
    text = os.environ.get(name)
    if not text:
        fail(f"{name} is not set")
    path = Path(text)
    if not path.is_dir():
        fail(f"{name} is not a folder: {text}")
    return path


def run_flow(flow_home):
    """Run the stock flow from scratch, keeping its log beside its results."""
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={BUILD}",
        f"NUM_CORES={CORES}",
        "finish",
    ]
    log = BUILD / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"flow took {wall:.0f} s wall and {cpu:.0f} s CPU")
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"the flow stopped with status {status}, see {log}")


def route_violations(logs):
    """Detailed-route violations, from the router's own metrics."""
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        fail(f"no route metrics at {metrics}")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        fail(f"{metrics} has no {key}")
    return int(values[key])


def corner_slacks(results, corner, library, pdk_root):
    """Worst setup and hold slack at one corner, in a session of its own."""
    environment = dict(os.environ)
    environment.update(
        RESULTS=str(results),
        LIBERTY=str(pdk_root / LIBRARY / library),
        DECIMATOR_SDC=str(FLOW / "constraint.sdc"),
    )
    report = BUILD / f"timing_{corner}.log"
    with report.open("w") as stream:
        status = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")],
            stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT,
        ).returncode
    text = report.read_text(errors="replace")
    if status != 0:
        fail(f"timing at {corner} stopped with status {status}, see {report}")
    figures = {}
    for name in ("endpoints", "setup", "hold"):
        match = re.search(rf"^{name} (\S+)$", text, re.MULTILINE)
        if not match:
            fail(f"no {name} line in {report}")
        figures[name] = float(match.group(1))
    if figures["endpoints"] < 1:
        fail(f"no timed endpoint at {corner}")
    for name in ("setup", "hold"):
        if abs(figures[name]) > 1e3:
            fail(f"{name} at {corner} is unconstrained ({figures[name]})")
    print(f"{corner}: setup {figures['setup']:.3f} ns, hold {figures['hold']:.3f} ns")
    return figures["setup"], figures["hold"]


def main():
    flow_home = environment_path("FLOW_HOME")
    pdk_root = environment_path("PDK_ROOT")
    run_flow(flow_home)

    results = BUILD / "results" / PLATFORM / DESIGN / "base"
    logs = BUILD / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {name}")

    slacks = [corner_slacks(results, corner, library, pdk_root) for corner, library in CORNERS.items()]
    violations = route_violations(logs)

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
