"""The datasheet's generated tables, from the figures of the last sign-off run

    python3 scripts/datasheet.py [--signoff build/signoff] [--doc doc/datasheet.md]

Reads what `signoff run` left in build/signoff/ (each configuration's spec/values.csv, and each
bench's command.log for figures that no row reads) and rewrites the parts of doc/datasheet.md
between a line `<!-- generated: NAME -->` and the next `<!-- end generated -->`; the rest of the
file is written by hand. A row with no figure is printed as not measured; a listed figure missing
from its bench's log stops the script, so that a table never holds a stale or silent gap.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")

# the configurations whose rows the datasheet lists, and their limit files
CONFIGS = ("haglo", "sspd")

# how each bench's transistor figures are simulated (the view), and the run that makes them
BENCH_VIEW = {
    "blocks": "schematic, detector extracted",
    "loop": "schematic, detector extracted",
    "gain": "schematic, detector extracted",
    "spur": "extracted detector and pump, fitted oscillator",
    "driver": "schematic",
    "cold_start": "schematic, detector extracted",
    "logic": "RTL in Icarus around the model",
    "flow": "routed logic (OpenROAD, kit Liberty)",
    "sspd_row": "extracted",
}

# rows whose figure comes from the settling run (the VCO and dividers fitted at the corner)
SETTLING_ROWS = {"lock_typical", "lock_typical_ratio", "lock_typical_start", "lock", "lock_ratio",
                 "lock_start"}

# figures that no row reads, for the table of other figures: bench, figure, what it is, unit,
# view, scale
OTHER = (
    ("loop", "kvco_mhz_per_v", "K_vco at the lock point, band in use", "MHz/V", None, 1),
    ("loop", "band", "coarse band in use at 4 GHz", "", None, 1),
    ("loop", "vtune_lock_v", "vtune at lock", "V", None, 1),
    ("blocks", "pm_geared_min_deg", "least phase margin while geared (design target >= 40)", "deg", "model", 1),
    ("blocks", "bw_geared_max_mhz", "greatest bandwidth while geared", "MHz", "model", 1),
    ("blocks", "room_min_mhz_3g9", "least room left to the fine bank's end through the ramp, 3.9 GHz", "MHz",
     "model with the logic in Icarus", 1),
    ("blocks", "pn_1mhz_dbc", "VCO phase noise at 1 MHz, worst of -40/27/125 C", "dBc/Hz", "estimate", 1),
    ("blocks", "jitter_vco_ps", "jitter from the VCO", "ps", "estimate", 1),
    ("blocks", "jitter_filter_r_ps", "jitter from the filter's R", "ps", "estimate", 1),
    ("blocks", "jitter_sampler_ps", "jitter from the sampler", "ps", "estimate", 1),
    ("blocks", "jitter_pump_ps", "jitter from the pump", "ps", "estimate", 1),
    ("blocks", "jitter_ref_buf_ps", "jitter from ref_buf", "ps", "estimate", 1),
    ("loop", "check_power_mw", "power in lock, the check run on transistors", "mW", None, 1),
    ("loop", "check_ratio", "VCO cycles a reference cycle, the check runs", "", None, 1),
    ("spur", "vtune_ripple_mv", "vtune ripple in lock", "mV", None, 1),
    ("logic", "cold_lock_us", "cold lock, reset to LOCKED, worst of the three classes", "us", None, 1),
    ("logic", "relock_us", "relock after a 1.5 MHz reference step, to LOCKED", "us", None, 1),
    ("logic", "restart_lock_us", "after LOST, a restart from the bus to LOCKED", "us", None, 1),
    ("logic", "wake_lock_us", "wake from 500 us of standby to LOCKED", "us", None, 1),
    ("logic", "wake_pe_ps", "phase error 1 to 2 us after that wake", "ps", None, 1),
    ("logic", "wake_far_lock_us", "wake 30 MHz off (slept 100 us at 125 C) to LOCKED", "us", None, 1),
    ("flow", "running_power_mw", "the logic's power running: both clocks at 62.5 MHz, inputs 0.1 toggles a cycle, typical",
     "mW", None, 1),
    ("flow", "standby_power_mw", "the logic's power in STANDBY: clk_log at 62.5 MHz, its gate held off, clk_cnt stopped, "
     "inputs idle, typical", "mW", None, 1),
    ("flow", "cells", "the routed logic's cells (fill and tap cells left out)", "", None, 1),
    ("flow", "core_area_um2", "the routed logic's core area", "um2", None, 1),
    ("flow", "gate_hold_slack_ns", "the clock gate's clock-gating hold slack, worst of slow and fast", "ns", None, 1),
)


def number(x):
    """A figure at four significant digits, without trailing noise."""
    if x == 0 or not math.isfinite(x) or (x == int(x) and abs(x) < 1e4):
        return f"{x:g}"
    digits = max(0, 3 - int(math.floor(math.log10(abs(x)))))
    return f"{x:.{digits}f}"


def cells_line(cells):
    """One table line; an empty cell stays a cell."""
    return "| " + " | ".join(str(c) for c in cells) + " |"


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} to {hi:g}"
    return f">= {lo:g}" if lo is not None else f"<= {hi:g}"


def rows_of(config):
    """The rows of a configuration, in order: its included locked file, then its own."""
    path = ROOT / "signoff" / f"{config}.toml"
    own = tomllib.loads(path.read_text())
    rows = []
    inc = own.get("include")
    if inc:
        rows += tomllib.loads((ROOT / inc).read_text()).get("spec", [])
    rows += own.get("spec", [])
    benches = {b["name"]: b for b in own.get("bench", [])}
    return rows, benches


def read_values(path):
    """values.csv: row -> list of (where, value)."""
    if not path.is_file():
        raise SystemExit(f"{path}: missing (run `make test` or signoff run first)")
    out = {}
    with path.open() as f:
        for r in csv.DictReader(f):
            try:
                out.setdefault(r["row"], []).append((r["where"], float(r["value"]), r["netlist"]))
            except (KeyError, ValueError) as e:
                raise SystemExit(f"{path}: unreadable line {r}: {e}")
    return out


def view_of(spec, bench, netlist):
    about = spec.get("about", "")
    if spec["name"] in SETTLING_ROWS:
        return "extracted detector, VCO and dividers fitted"
    if about.startswith("model fed by noise estimates"):
        return "estimate"
    if about.startswith("model against transistors"):
        return "model against extracted"
    if about.startswith("model"):
        return "model"
    if netlist == "layout":
        return "extracted"
    return BENCH_VIEW.get(bench, netlist)


def run_of(bench, benches, config):
    b = benches.get(bench, {})
    how = b.get("command") or (f"deck {b['deck']}" if "deck" in b else "")
    return f"`signoff run signoff/{config}.toml`, bench {bench}" + (f" ({how})" if how else "")


def row_table(signoff_dir):
    lines = ["| Row | What | Limit | Min | Typ | Max | Unit | View | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for config in CONFIGS:
        rows, benches = rows_of(config)
        values = read_values(signoff_dir / config / "spec" / "values.csv")
        for spec in rows:
            bench = spec["figure"].split(".")[0]
            got = values.get(spec["name"], [])
            about = spec.get("about", "").split(": ", 1)[-1]
            if spec.get("stretch"):
                about += " (stretch; gates nothing)"
            if not got:
                lines.append(cells_line([spec["name"], about, limit_text(spec), "", "not measured", "",
                                         spec.get("unit", ""), "", run_of(bench, benches, config)]))
                continue
            vals = [v for _, v, _ in got]
            typ = [v for w, v, _ in got if w.split()[0] == "tt"]
            typ_text = number(sum(typ) / len(typ)) if typ else ""
            where = sorted({w.split()[0] for w, _, _ in got}, key=lambda c: CORNERS.index(c) if c in CORNERS else 9)
            if len(where) == 1 and len(vals) == 1:
                lo_text = hi_text = ""
                typ_text = number(vals[0]) + ("" if where[0] == "tt" else f" ({where[0]})")
            else:
                lo_text, hi_text = number(min(vals)), number(max(vals))
            lines.append(cells_line([spec["name"], about, limit_text(spec), lo_text, typ_text, hi_text,
                                     spec.get("unit", ""), view_of(spec, bench, got[0][2]),
                                     run_of(bench, benches, config)]))
    return lines


FIGURE = re.compile(r"^([a-z0-9_]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?|nan|inf)$")


def bench_figures(log):
    if not log.is_file():
        raise SystemExit(f"{log}: missing")
    out = {}
    for line in log.read_text().splitlines():
        m = FIGURE.match(line.strip())
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def other_table(signoff_dir):
    spec_dir = signoff_dir / "haglo" / "spec"
    lines = ["| Figure | What | tt | slow | fast | Unit | View | Run |", "|---|---|---|---|---|---|---|---|"]
    _, benches = rows_of("haglo")
    for bench, figure, what, unit, view, scale in OTHER:
        corners = ("tt",) if "no_corners" in benches.get(bench, {}) else CORNERS
        cells = []
        for c in corners:
            figs = bench_figures(spec_dir / bench / c / "command.log")
            if figure not in figs:
                raise SystemExit(f"{bench} at {c}: no figure {figure} in its command.log")
            cells.append(number(figs[figure] * scale))
        cells += [""] * (3 - len(cells))
        lines.append(cells_line([f"{bench}.{figure}", what, *cells, unit, view or BENCH_VIEW[bench],
                                 run_of(bench, benches, "haglo")]))
    return lines


def rewrite(doc, tables):
    """Replace each generated part of doc with its table."""
    text = doc.read_text()
    for name, lines in tables.items():
        pat = re.compile(rf"(<!-- generated: {name} -->\n).*?(<!-- end generated -->)", re.S)
        if not pat.search(text):
            raise SystemExit(f"{doc}: no generated part {name}")
        text = pat.sub(lambda m: m.group(1) + "\n".join(lines) + "\n" + m.group(2), text)
    doc.write_text(text)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--signoff", default="build/signoff", help="signoff's output folder")
    ap.add_argument("--doc", default="doc/datasheet.md")
    args = ap.parse_args()
    signoff_dir = ROOT / args.signoff

    # read the figures and write the two tables
    print("* reading the rows' figures", flush=True)
    tables = {"rows": row_table(signoff_dir)}
    print("* reading the other figures from the benches' logs", flush=True)
    tables["figures"] = other_table(signoff_dir)
    rewrite(ROOT / args.doc, tables)
    print(f"* {args.doc}: {len(tables['rows']) - 2} rows, {len(tables['figures']) - 2} other figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
