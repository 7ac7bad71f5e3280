"""The logic flow's reports read into figures: slack, the clock gate's checks, derate, violations,
cells, area, power running and in standby.

Each function takes a report's text and raises ReportError where the report is missing a line
it needs, holds a value that is not a finite number, or says that a check did not run, so that
flow/run.py never prints a figure that the tools did not report.
"""

import math
import re


class ReportError(ValueError):
    pass


# keys that flow/report.tcl writes at every corner, and at the typical corner only
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "gate_setup_slack_ns", "gate_hold_slack_ns",
               "late_derate", "early_derate", "rc_scale")
TYPICAL_KEYS = ("cells", "core_area_um2", "antenna_violations")

# OpenSTA's slack with no constrained path (1e30 s), in ns
NO_PATH_NS = 1e20


def number(text, what):
    """A finite float from a report's field."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text!r} is not finite")
    return value


def corner_report(text, typical=False):
    """The figures of one corner's report (flow/report.tcl): one `key value` a line, with every
    key of CORNER_KEYS (and TYPICAL_KEYS at the typical corner) once."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        key, _, value = line.partition(" ")
        if key in found:
            raise ReportError(f"corner report: {key} given twice")
        found[key] = value.strip()
    keys = CORNER_KEYS + (TYPICAL_KEYS if typical else ())
    missing = [k for k in keys if k not in found]
    if missing:
        raise ReportError(f"corner report: no {', '.join(missing)}")
    figures = {k: number(found[k], k) for k in keys}
    for k in ("setup_slack_ns", "hold_slack_ns", "gate_setup_slack_ns", "gate_hold_slack_ns"):
        if abs(figures[k]) >= NO_PATH_NS:
            raise ReportError(f"corner report: {k} is {figures[k]:g}, no constrained path")
    figures["corner"] = found.get("corner", "")
    return figures


def derate_pct(late, early):
    """The derate applied, in percent: the smaller of the late one (arrival ratio above 1) and
    the early one (ratio below 1) over corners' reports."""
    if not late or not early:
        raise ReportError("derate: no arrival ratio")
    pct = min([(r - 1.0) * 100.0 for r in late] + [(1.0 - r) * 100.0 for r in early])
    return round(pct, 3)


def check_setup(text):
    """check_setup's report must be clean: any warning (unconstrained endpoints, ports with no
    delay, loops, clocks missing) leaves paths out of the slack."""
    bad = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if bad:
        raise ReportError("check_setup: " + "; ".join(line.strip() for line in bad))


def route_violations(log_text, drc_text):
    """The detailed router's violations at the end of its last run (the flow routes again after
    an antenna repair): the last 'Number of violations' after the last 'Start detail routing',
    which the DRC report's count of violations must equal."""
    starts = [m.end() for m in re.finditer(r"Start detail routing", log_text)]
    if not starts:
        raise ReportError("route log: no detailed routing")
    last_run = log_text[starts[-1]:]
    counts = re.findall(r"Number of violations = (\d+)", last_run)
    if "Complete detail routing" not in last_run or not counts:
        raise ReportError("route log: the last detailed routing did not finish")
    last = int(counts[-1])
    listed = len(re.findall(r"^\s*violation type:", drc_text, flags=re.M))
    if listed != last:
        raise ReportError(f"route: the log's {last} violations against {listed} in the DRC report")
    return last


def total_power_mw(text):
    """The design's total power from report_power, in mW (the Total row's fourth column, W)."""
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "Total":
            if len(fields) < 5:
                raise ReportError(f"report_power: garbled Total row {line.strip()!r}")
            return number(fields[4], "total power") * 1e3
    raise ReportError("report_power: no Total row")


def standby_power_mw(text):
    """The design's total power in STANDBY, in mW: report_power's Total row, from a report that
    says the clock gate's enable was held off and that report_power saw the gated clock still."""
    if not re.search(r"^gate enable held off: .* on \S+", text, flags=re.M):
        raise ReportError("standby power: the clock gate's enable was not held off")
    still = re.search(r"^gated clock in report_power: activity (\S+), duty (\S+) on \S+", text, flags=re.M)
    if not still:
        raise ReportError("standby power: no activity of the gated clock")
    if number(still.group(1), "gated clock activity") != 0 or number(still.group(2), "gated clock duty") != 0:
        raise ReportError("standby power: the gated clock toggles")
    return total_power_mw(text)
