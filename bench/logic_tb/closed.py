"""The logic in Icarus closed around the edge-by-edge model."""

import numpy as np
from cocotb.triggers import FallingEdge, First, Timer, ValueChange
from cocotb.utils import get_sim_time

from model.loop import Controls, Loop
from model.vco import Vco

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
CB_OVR, FINE_OVR, WIN_MIN, WIN_MAX, BAND_TOL, SPACING = 0x7, 0x8, 0x9, 0xA, 0xB, 0xC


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
            if abs(ratio - self.ratio) > 0.002 * self.ratio:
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


def search_code(p, f_target, temp_c):
    """Band the search ends on: the largest code still above the target at the class preset."""
    cls = class_of(p, temp_c)
    tap = float(p.at(p.filter_taps_v[("high", "mid", "low")[cls]], temp_c))
    fine = (15, 7, 0)[cls]
    code = 0
    for bit in (16, 8, 4, 2, 1):
        trial = code | bit
        if f_table(p, trial, fine, tap, temp_c) > f_target:
            code = trial
    return code, tap, fine


def code_window(p, f_lo=3.9e9, f_hi=4.1e9):
    """Codes the search picks for f_lo..f_hi over -40, 27 and 125 C."""
    codes = [search_code(p, f, t)[0] for f in (f_lo, f_hi) for t in (-40.0, 27.0, 125.0)]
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
