"""Bench flow: the logic (rtl/, top haglo_ctrl) through the kit's stock OpenROAD flow

Runs OpenROAD-flow-scripts at $FLOW_HOME on ihp-sg13g2 with flow/config.mk, from synthesis
(yosys's built-in read_slang) to the routed, filled design (6_final), on one core, in
build/flow/. Then it times the routed design at the slow and at the fast corner, one Liberty
loaded at a time, with the SDC's 5 % derate and parasitics extracted afresh (flow/report.tcl),
with OpenSTA's inferred clock-gating checks on the clock gate's AND (gate_setup_slack_ns,
gate_hold_slack_ns), then reports power at typical running and in STANDBY (the gate held off),
and prints the figures as `name = number`. Run by signoff as a command bench, or by hand:

    python3 flow/run.py                    # the whole flow, then the figures
    python3 flow/run.py --figures-only     # the figures again on the last build/flow
    python3 flow/run.py --figures-only --png doc/flow_layout.png   # and the layout's picture
"""

import argparse
import io
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from haglo import flow_reports  # noqa: E402

WORK = ROOT / "build" / "flow"


def folders(work):
    """The flow's results, logs and reports under its work folder."""
    tail = pathlib.Path("ihp-sg13g2") / "haglo_ctrl" / "base"
    return work / "results" / tail, work / "logs" / tail, work / "reports" / tail

# the kit's Liberty at each corner, and the RC scale of its extraction there: max RC at slow,
# min RC at fast, about 11 % from the flow's nominal rules as sign-off extracts them
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
    "typ": ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.0),
}


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def tools():
    """$FLOW_HOME with the platform, and yosys, openroad and klayout on PATH."""
    flow_home = os.environ.get("FLOW_HOME", "")
    platform = pathlib.Path(flow_home) / "platforms" / "ihp-sg13g2"
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file() or not platform.is_dir():
        raise SystemExit("flow: $FLOW_HOME does not hold OpenROAD-flow-scripts with ihp-sg13g2")
    for tool in ("yosys", "openroad", "klayout", "make"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} is not on PATH")
    return pathlib.Path(flow_home), platform


def cpu_seconds():
    """User plus system CPU of this process's finished children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def one_thread_env():
    env = dict(os.environ)
    env.update({"OMP_NUM_THREADS": "1", "NUM_CORES": "1"})
    return env


def run_flow(flow_home, work, out):
    """The stock flow from a clean work folder to 6_final, its output in out/flow.log."""
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    cmd = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
           f"WORK_HOME={work}", "NUM_CORES=1", "finish"]
    with open(out / "flow.log", "w") as log:
        done = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=one_thread_env())
    if done.returncode != 0:
        raise SystemExit(f"flow: the stock flow failed (exit {done.returncode}), see {out / 'flow.log'}")
    results = folders(work)[0]
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file():
            raise SystemExit(f"flow: the flow ended without {name}")


def time_corner(corner, platform, results, out):
    """flow/report.tcl on the routed design at one corner; its report's figures."""
    lib, rc = CORNERS[corner]
    files = {key: out / f"{stem}_{corner}{ext}" for key, stem, ext in (
        ("HAGLO_REPORT", "figures", ".txt"), ("HAGLO_CHECK", "check_setup", ".txt"),
        ("HAGLO_PATHS", "paths", ".txt"), ("HAGLO_SPEF", "6_final", ".spef"),
        ("HAGLO_ANTENNA", "antenna", ".txt"), ("HAGLO_POWER", "power", ".txt"),
        ("HAGLO_STANDBY_POWER", "standby_power", ".txt"), ("HAGLO_GATE", "clock_gate", ".txt"))}
    for path in files.values():
        path.unlink(missing_ok=True)
    env = one_thread_env()
    env.update({key: str(path) for key, path in files.items()})
    env.update({
        "HAGLO_CORNER": corner,
        "HAGLO_LIB": str(platform / "lib" / lib),
        "HAGLO_ODB": str(results / "6_final.odb"),
        "HAGLO_SDC": str(ROOT / "flow" / "haglo_ctrl.sdc"),
        "HAGLO_RCX_RULES": str(platform / "rcx_patterns.rules"),
        "HAGLO_RC_SCALE": str(rc),
    })
    cmd = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
           str(ROOT / "flow" / "report.tcl")]
    with open(out / f"report_{corner}.log", "w") as log:
        done = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0 or not files["HAGLO_REPORT"].is_file():
        raise SystemExit(f"flow: timing at {corner} failed, see {out / f'report_{corner}.log'}")
    flow_reports.check_setup(files["HAGLO_CHECK"].read_text())
    figures = flow_reports.corner_report(files["HAGLO_REPORT"].read_text(), typical=corner == "typ")
    if corner == "typ":
        figures["running_power_mw"] = flow_reports.total_power_mw(files["HAGLO_POWER"].read_text())
        figures["standby_power_mw"] = flow_reports.standby_power_mw(
            files["HAGLO_STANDBY_POWER"].read_text())
    return figures


def layout_png(path, reports, figures):
    """The flow's own picture of the routed design, made small, with its figures as title."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    picture = reports / "final_routing.webp.png"
    if not picture.is_file():
        raise SystemExit(f"flow: no {picture}")
    fig, ax = plt.subplots(figsize=(5, 5.3), dpi=110)
    ax.imshow(plt.imread(str(picture)), interpolation="antialiased")
    ax.set_axis_off()
    ax.set_title(f"haglo_ctrl routed on SG13G2: {figures['cells']} cells, "
                 f"{figures['core_area_um2']:.0f} um2 core\n(python3 flow/run.py, 6_final)", fontsize=9)
    fig.tight_layout()
    drawn = io.BytesIO()
    fig.savefig(drawn, format="png")
    plt.close(fig)
    # 64 colours keep the committed picture small (Pillow comes with matplotlib)
    from PIL import Image
    Image.open(drawn).convert("RGB").quantize(colors=64).save(path, optimize=True)


def main():
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/runs/flow"), help="run folder")
    ap.add_argument("--figures-only", action="store_true", help="time the last build/flow again")
    ap.add_argument("--png", help="also draw the routed layout's picture into this PNG")
    ap.add_argument("--work", default=str(WORK.relative_to(ROOT)),
                    help="the flow's work folder, project-relative (default build/flow)")
    args = ap.parse_args()
    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    flow_home, platform = tools()
    work = ROOT / args.work
    results, logs, reports = folders(work)

    # run the stock flow from synthesis to the routed, filled design
    start, cpu = time.time(), cpu_seconds()
    if not args.figures_only:
        say(f"the stock flow in {args.work}, one core")
        run_flow(flow_home, work, out)
        say(f"flow done: {cpu_seconds() - cpu:.0f} s of CPU, {time.time() - start:.0f} s")

    # read the detailed router's violations from its log and DRC report
    drc = reports / "5_route_drc.rpt"
    route_log = logs / "5_2_route.log"
    for path in (drc, route_log):
        if not path.is_file():
            raise SystemExit(f"flow: no {path}")
    drt = flow_reports.route_violations(route_log.read_text(), drc.read_text())

    # time the routed design at each corner, one Liberty at a time; the layout's figures at typical
    figures = {}
    for corner in ("slow", "fast", "typ"):
        say(f"timing the routed design at {corner}")
        figures[corner] = time_corner(corner, platform, results, out)
    slow, fast, typ = figures["slow"], figures["fast"], figures["typ"]

    # print the figures (antennas from check_antennas on 6_final)
    shown = {
        "setup_slack_slow_ns": round(slow["setup_slack_ns"], 4),
        "hold_slack_slow_ns": round(slow["hold_slack_ns"], 4),
        "setup_slack_fast_ns": round(fast["setup_slack_ns"], 4),
        "hold_slack_fast_ns": round(fast["hold_slack_ns"], 4),
        "gate_setup_slack_ns": round(min(slow["gate_setup_slack_ns"], fast["gate_setup_slack_ns"]), 4),
        "gate_hold_slack_ns": round(min(slow["gate_hold_slack_ns"], fast["gate_hold_slack_ns"]), 4),
        "derate_pct": flow_reports.derate_pct([slow["late_derate"], fast["late_derate"]],
                                              [slow["early_derate"], fast["early_derate"]]),
        "route_violations": drt + int(typ["antenna_violations"]),
        "drt_violations": drt,
        "antenna_violations": int(typ["antenna_violations"]),
        "cells": int(typ["cells"]),
        "core_area_um2": round(typ["core_area_um2"], 1),
        "running_power_mw": round(typ["running_power_mw"], 4),
        "standby_power_mw": round(typ["standby_power_mw"], 4),
        "cpu_s": round(cpu_seconds() - cpu, 1),
    }
    for name, value in shown.items():
        print(f"{name} = {value}")
    if args.png:
        layout_png(args.png, reports, shown)


if __name__ == "__main__":
    main()
