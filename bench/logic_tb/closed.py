"""The logic in Icarus closed around the edge-by-edge model."""

import math
import pathlib
import re

import numpy as np
from cocotb.triggers import FallingEdge, First, Timer, ValueChange
from cocotb.utils import get_sim_time

from model.loop import ELEMENT_TEMP_STEP_C, Controls, Loop
from model.vco import Vco

CTRL_SV = pathlib.Path(__file__).resolve().parents[2] / "rtl" / "haglo_ctrl.sv"

# the control vector of the bench top, most significant first
FIELDS = (("cb", 5), ("fb", 15), ("iso", 1), ("preset", 1), ("psel1", 1), ("psel0", 1),
          ("tsel", 1), ("gear", 1), ("fll_en", 1), ("act_clr", 1), ("div_rstn", 1), ("en", 1),
          ("locked", 1), ("band_fail", 1), ("lost", 1), ("fine_exhausted", 1), ("standby", 1),
          ("state", 4))
CTL_BITS = sum(w for _, w in FIELDS)

STATES = ("RESET", "BIAS_WAIT", "TEMP_CLASS", "BAND_SEARCH", "ACQUIRE", "REPHASE", "LOCK_CHECK",
          "LOCKED", "STANDBY", "WAKE", "BAND_FAIL", "LOST")

# register addresses
CTRL, STATUS, STATE, CB, FINE, COUNT_LO, COUNT_HI = 0x0, 0x1, 0x2, 0x3, 0x4, 0x5, 0x6
CB_OVR, FINE_OVR, WIN_MIN, WIN_MAX, BAND_TOL, SPACING, RELOCKS = 0x7, 0x8, 0x9, 0xA, 0xB, 0xC, 0xD


def decode(word):
    """Split the control vector into named fields."""
    c = {}
    shift = CTL_BITS
    for name, width in FIELDS:
        shift -= width
        c[name] = (word >> shift) & ((1 << width) - 1)
    c["units"] = bin(c["fb"]).count("1")
    c["psel"] = {0: 0, 1: 1, 2: 2, 3: 1}[(c["psel1"] << 1) | c["psel0"]]
    c["state_name"] = STATES[c["state"]] if c["state"] < len(STATES) else "?"
    return c


def controls(c):
    """The model's controls from the logic's outputs."""
    return Controls(en=c["en"], cb=c["cb"], fb=c["units"], iso=c["iso"], preset=c["preset"],
                    psel=c["psel"], tsel=c["tsel"], gear=c["gear"], fll_en=c["fll_en"],
                    act_clr=c["act_clr"], div_rstn=c["div_rstn"])


class Closed:
    """Steps the model between the logic's control changes, in whole reference edges."""

    last = None

    def __init__(self, dut, p, f_ref_hz, temp_c, seed=1, chunk_cyc=16, **loop_args):
        Closed.last = self
        self.dut = dut
        self.p = p
        self.t_ref_fs = round(1e15 / f_ref_hz)
        kw = dict(temp_c=temp_c, f_ref_hz=1e15 / self.t_ref_fs, band=16, fine=7, vtune_v=0.6,
                  phase_s=0.0, seed=seed)
        kw.update(loop_args)
        self.loop = Loop(p, **kw)
        self.chunk_cyc = chunk_cyc
        self.t_start = 0.0
        self.edges = 0
        self.t_anchor = 0
        self.edges_anchor = 0
        self.ctl = None
        self.out = None
        self.events = []          # (time s, field, old, new)
        self.violations = []
        self.trace = []           # (time s, vtune, f_vco, slips, act, lo, hi, f_ref) each step
        self.x_seen = 0
        self.locked_ever = False
        self.wrong_ratio_lock = False
        self.pe_hook = None       # called with (t_s of first edge, phase errors) each step
        self.act_force = None     # bench's act override: f(closed, act) -> act
        self.ratio = 16.0
        self.ratio_tol = 0.002    # of the ratio; a reference step moves it by the step's share

    # time
    def now_fs(self):
        return int(get_sim_time(unit="fs"))

    def now_s(self):
        return self.now_fs() * 1e-15

    def edge_time_s(self, k):
        return (self.t_anchor + (k - self.edges_anchor) * self.t_ref_fs) * 1e-15

    async def start(self):
        """Reset the logic with its clocks running, then hand it to the plant."""
        d = self.dut
        d.log_half_fs.value = 2 * self.t_ref_fs
        d.cnt_half_fs.value = 0
        d.rst_n.value = 0
        d.we.value = 0
        d.lo.value = 0
        d.hi.value = 0
        d.act.value = 0
        await Timer(100, unit="ns")
        await FallingEdge(d.clk_log)
        d.rst_n.value = 1
        self.t_anchor = self.now_fs()
        self.t_start = self.t_anchor * 1e-15
        self.edges_anchor = 0
        self.edges = 0
        self.read_ctl()
        # the reset synchroniser lets go on the second edge
        for _ in range(3):
            await FallingEdge(d.clk_log)
            self.sync()

    def read_ctl(self):
        v = self.dut.ctl.value
        if not v.is_resolvable:
            self.x_seen += 1
            self.violations.append(f"unknown control at {self.now_s()*1e6:.3f} us: {v}")
            word = int(str(v).replace("x", "0").replace("X", "0").replace("z", "0").replace("Z", "0"), 2)
        else:
            word = int(v)
        c = decode(word)
        if self.ctl is not None:
            for k in ("cb", "units", "iso", "preset", "psel", "tsel", "gear", "fll_en", "act_clr",
                      "div_rstn", "en", "locked", "band_fail", "lost", "fine_exhausted", "standby",
                      "state"):
                if c[k] != self.ctl[k]:
                    self.events.append((self.now_s(), k, self.ctl[k], c[k]))
        self.ctl = c

    def set_ref(self, f_ref_hz):
        """Move the reference between steps: the logic's clock follows."""
        self.sync()
        self.t_anchor = self.t_anchor + (self.edges - self.edges_anchor) * self.t_ref_fs
        self.edges_anchor = self.edges
        self.t_ref_fs = round(1e15 / f_ref_hz)
        self.loop.f_ref_hz = 1e15 / self.t_ref_fs
        self.dut.log_half_fs.value = 2 * self.t_ref_fs

    def sync(self):
        """Step the model up to now with the controls held since the last call, then read the
        logic's new controls."""
        t = self.now_fs()
        target = self.edges_anchor + (t - self.t_anchor) // self.t_ref_fs
        n = target - self.edges
        if n > 0:
            t_first = self.edge_time_s(self.edges + 1)
            out = self.loop.step(int(n), controls(self.ctl))
            self.edges = target
            self.out = out
            if self.pe_hook is not None:
                self.pe_hook(t_first, np.asarray(out.phase_error_s))
            act = int(out.act)
            if self.act_force is not None:
                act = self.act_force(self, act)
            self.dut.lo.value = int(out.lo)
            self.dut.hi.value = int(out.hi)
            self.dut.act.value = act
            f = float(out.f_vco_hz)
            self.dut.cnt_half_fs.value = int(round(32e15 / f)) if (self.ctl["en"] and f > 1e8) else 0
            self.check(out)
            self.trace.append((self.now_s(), float(out.vtune_v), float(out.f_vco_hz), int(out.slips),
                               act, int(out.lo), int(out.hi), self.loop.f_ref_hz))
        self.read_ctl()

    def check(self, out):
        """Lock at any ratio but 16 is never declared."""
        if self.ctl["locked"]:
            self.locked_ever = True
            ratio = float(out.f_vco_hz) / self.loop.f_ref_hz
            if abs(ratio - self.ratio) > self.ratio_tol * self.ratio:
                self.wrong_ratio_lock = True
                self.violations.append(f"LOCKED at ratio {ratio:.4f} at {self.now_s()*1e6:.2f} us")

    async def run(self, dt_s, until=None, chunk_cyc=None):
        """Run dt_s of time, or until until(self) holds; True if it held."""
        chunk = (chunk_cyc or self.chunk_cyc) * 4 * self.t_ref_fs
        t_end = self.now_fs() + int(dt_s * 1e15)
        while True:
            now = self.now_fs()
            if now >= t_end:
                return False
            await First(Timer(min(chunk, t_end - now), unit="fs"), ValueChange(self.dut.ctl))
            self.sync()
            if until is not None and until(self):
                return True

    async def pulse_reset(self, dt_s, check=None):
        """Pull rst_n low mid-run for dt_s; check(self) looks at the outputs 1 ns into it."""
        d = self.dut
        self.sync()
        d.rst_n.value = 0
        await Timer(1, unit="ns")
        self.sync()
        if check is not None:
            check(self)
        await Timer(int(dt_s * 1e15), unit="fs")
        await FallingEdge(d.clk_log)
        self.sync()
        d.rst_n.value = 1
        for _ in range(3):
            await FallingEdge(d.clk_log)
            self.sync()

    async def wait_state(self, name, timeout_s):
        return await self.run(timeout_s, until=lambda s: s.ctl["state_name"] == name)

    # register bus, driven mid-cycle
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk_log)
        self.sync()
        d.addr.value = addr
        d.wdata.value = data
        d.we.value = 1
        await FallingEdge(d.clk_log)
        d.we.value = 0
        self.sync()

    async def read(self, addr):
        d = self.dut
        await FallingEdge(d.clk_log)
        self.sync()
        d.addr.value = addr
        await FallingEdge(d.clk_log)
        self.sync()
        v = d.rdata.value
        if not v.is_resolvable:
            self.x_seen += 1
            return -1
        return int(v)

    def first_event(self, field, new, after_s=0.0):
        for t, k, _, v in self.events:
            if k == field and v == new and t >= after_s:
                return t
        return None


_VCO = {}


def f_table(p, band, fine, vtune_v, temp_c):
    """Free-running VCO frequency, from the model's VCO at the parameter set."""
    vco = _VCO.get(id(p))
    if vco is None:
        vco = _VCO[id(p)] = Vco(p)
    return float(vco.frequency_hz(band, fine, vtune_v, temp_c))


def class_of(p, temp_c):
    """Temperature class from vptat against the tsel thresholds: 0 cold, 1 mid, 2 hot."""
    v = float(p.at(p.window_vptat_v, temp_c))
    if v < float(p.at(p.window_t_lo_v, temp_c)):
        return 0
    if v > float(p.at(p.window_t_hi_v, temp_c)):
        return 2
    return 1


def rtl_defaults(path=CTRL_SV):
    """The parameter defaults of haglo_ctrl, read from its source (the one place they are set)."""
    text = path.read_text()
    head = text[text.index("module haglo_ctrl"):]
    head = head[:head.index(") (")]
    found = {}
    for name, value in re.findall(r"parameter\s+[\w\s\[\]:]*?\b(\w+)\s*=\s*([0-9']+[dhb]?[0-9a-fA-F_]*)", head):
        if "'" in value:
            _, _, digits = value.partition("'")
            base = {"d": 10, "h": 16, "b": 2}[digits[0]]
            found[name] = int(digits[1:].replace("_", ""), base)
        else:
            found[name] = int(value)
    for name in ("FINE_COLD", "FINE_MID", "FINE_HOT", "WIN_MIN", "WIN_MAX", "TARGET_LONG"):
        if name not in found:
            raise ValueError(f"{path.name}: parameter {name} not found")
    return found


RTL = rtl_defaults()
FINE_START = (RTL["FINE_COLD"], RTL["FINE_MID"], RTL["FINE_HOT"])   # by class: cold, mid, hot
TAP_OF_CLASS = ("high", "mid", "low")
COUNT_SPREAD = 1.5        # counts; a ramp run's search at -40 C kept, as one count below
                          # target, a band that counts 1024.06 at the tap by the table


def _band_choices(p, f_target, temp_c, quantized):
    """Bands the logic can keep, at the class's preset tap and fine start code: the SAR (a count
    above target keeps the bit), then the class's choice by the sign of the count at the code
    found (cold: at least one count below target, else one code up; hot: at least one above,
    else one code down; mid: the smaller |count - target| of the code and its neighbour across
    the target, the code found on a tie). A count is 1024 f / f_target at the tap; quantized,
    each count may be any integer within COUNT_SPREAD of that (the gate's phase at each end and
    vtune's settling on the tap), and every outcome is kept."""
    cls = class_of(p, temp_c)
    tap = float(p.at(p.filter_taps_v[TAP_OF_CLASS[cls]], temp_c))
    fine = FINE_START[cls]
    target = RTL["TARGET_LONG"]
    kept = set()

    def counts(code):
        x = target * f_table(p, code, fine, tap, temp_c) / f_target
        if not quantized:
            return [x]
        return list(range(math.ceil(x - COUNT_SPREAD), math.floor(x + COUNT_SPREAD) + 1))

    def choose(code, n):
        if cls == 0:
            kept.add(code + 1 if n >= target and code < 31 else code)
        elif cls == 2:
            kept.add(code - 1 if n <= target and code > 0 else code)
        elif n == target:
            kept.add(code)
        else:
            other = code + 1 if n > target else code - 1
            if not 0 <= other <= 31:
                kept.add(code)
                return
            for m in counts(other):
                kept.add(other if abs(m - target) < abs(n - target) else code)

    def sar(code, bits):
        if not bits:
            for n in counts(code):
                choose(code, n)
            return
        trial = code | bits[0]
        for n in counts(trial):
            sar(trial if n > target else code, bits[1:])

    sar(0, (16, 8, 4, 2, 1))
    return kept, tap, fine


def search_code(p, f_target, temp_c):
    """The band the logic keeps (see _band_choices), with exact counts: (band, tap, fine)."""
    kept, tap, fine = _band_choices(p, f_target, temp_c, False)
    return kept.pop(), tap, fine


def search_codes(p, f_target, temp_c):
    """Every band the logic can keep when each count may lie anywhere in its spread."""
    return _band_choices(p, f_target, temp_c, True)[0]


def class_spans(p, step_c=ELEMENT_TEMP_STEP_C):
    """Each class's span of temperature from vptat against the tsel thresholds, as
    (class, lowest, highest) over -40..125 C on a step_c grid (the model refreshes the
    comparators' figures on ELEMENT_TEMP_STEP_C, so its grid points are classed as here)."""
    temps = np.round(np.arange(-40.0, 125.0 + step_c / 2, step_c), 6)
    classes = [class_of(p, t) for t in temps]
    spans = []
    first = 0
    for i in range(1, len(temps) + 1):
        if i == len(temps) or classes[i] != classes[first]:
            spans.append((classes[first], float(temps[first]), float(temps[i - 1])))
            first = i
    return spans


def lock_vtune(p, code, fine, f_target, temp_c, v_lo=0.0, v_hi=1.2):
    """vtune at which the band and fine code give f_target (the table's f falls as vtune rises);
    None when the target lies outside the band's reach over v_lo..v_hi."""
    f_a, f_b = f_table(p, code, fine, v_lo, temp_c), f_table(p, code, fine, v_hi, temp_c)
    if not (f_b <= f_target <= f_a):
        return None
    a, b = v_lo, v_hi
    for _ in range(40):
        m = 0.5 * (a + b)
        if f_table(p, code, fine, m, temp_c) > f_target:
            a = m
        else:
            b = m
    return 0.5 * (a + b)


def window_at(p, temp_c):
    """The window's thresholds V_lo, V_hi at temp_c."""
    return float(p.at(p.window_v_lo_v, temp_c)), float(p.at(p.window_v_hi_v, temp_c))


def code_window(p, f_lo=3.9e9, f_hi=4.1e9):
    """Codes the logic can keep for f_lo and f_hi at -40, 27 and 125 C and at each edge of each
    class's span (the preset tap and start code change there), counts quantized."""
    temps = {-40.0, 27.0, 125.0}
    for _, t_min, t_max in class_spans(p):
        temps.update((t_min, t_max))
    codes = set()
    for f in (f_lo, f_hi):
        for t in sorted(temps):
            codes |= search_codes(p, f, t)
    return min(codes), max(codes)


def write_events(cl, path):
    """The logic's control changes of one case, in microseconds from its reset."""
    with open(path, "w") as f:
        for t, k, old, new in cl.events:
            f.write(f"{(t - cl.t_start) * 1e6:12.4f} us  {k:15s} {old} -> {new}\n")
    with open(str(path).replace(".events", ".trace"), "w") as f:
        f.write("t_us vtune_v f_vco_hz slips act lo hi f_ref_hz\n")
        for t, *row in cl.trace:
            f.write(f"{(t - cl.t_start) * 1e6:.4f} " + " ".join(f"{x:.6g}" for x in row) + "\n")
