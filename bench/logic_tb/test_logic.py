"""Cases of bench logic: the logic closed around the model, each checking itself."""

import copy
import json
import os
import traceback

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import Logic

from closed import (CB, CB_OVR, COUNT_HI, COUNT_LO, CTRL, FINE, FINE_OVR, FINE_START, RELOCKS, RTL,
                    SPACING, STATE, STATUS, WIN_MAX, WIN_MIN, BAND_TOL, STATES, Closed, class_of,
                    code_window, f_table, search_codes, window_at, write_events)
from model.dividers import release_centre_s
from model.params import load

P = load(os.environ["LOGIC_PARAMS"])
RESULTS = os.environ["LOGIC_RESULTS"]
F_REF = 250e6
LOCK_TIMEOUT_S = 400e-6


# figures a case measures (times in us, phase in ps), printed by bench/logic.py
FIGURES = {}


def record(name, misses, note=""):
    with open(RESULTS, "a") as f:
        f.write(json.dumps({"case": name, "pass": not misses, "misses": misses, "note": note,
                            "figures": dict(FIGURES)}) + "\n")


async def case(dut, name, body):
    """Run one case; anything that stops it is a miss of that case."""
    misses, note = [], ""
    Closed.last = None
    FIGURES.clear()
    try:
        note = await body(dut, misses) or ""
    except Exception as e:  # the case could not finish
        misses.append("error: " + "".join(traceback.format_exception_only(type(e), e)).strip())
        dut._log.error(traceback.format_exc())
    if Closed.last is not None:
        write_events(Closed.last, os.path.join(os.path.dirname(RESULTS), f"{name}.events"))
    record(name, misses, note)


def common(cl, misses):
    misses.extend(cl.violations)
    if cl.x_seen:
        misses.append(f"{cl.x_seen} unknown reads")


async def lock(cl, misses, timeout=LOCK_TIMEOUT_S):
    ok = await cl.wait_state("LOCKED", timeout)
    if not ok:
        misses.append(f"no LOCKED within {timeout*1e6:.0f} us (state {cl.ctl['state_name']})")
    return ok


# a normal cold start at each temperature class

ORDER = ["BIAS_WAIT", "TEMP_CLASS", "BAND_SEARCH", "ACQUIRE", "REPHASE", "LOCK_CHECK", "LOCKED"]


def sequence(cl, misses):
    """The start-up steps in order, with the controls each one owns."""
    states = [(t, STATES[n]) for t, k, o, n in cl.events if k == "state"]
    names = [n for _, n in states]
    if names[:len(ORDER)] != ORDER:
        misses.append("states " + " ".join(names[:len(ORDER)]))
        return
    at = {n: t for t, n in reversed(states)}
    ev = cl.events

    def changes(field, t0, t1):
        return [(t, o, n) for t, k, o, n in ev if k == field and t0 <= t < t1]

    if changes("tsel", at["TEMP_CLASS"], at["TEMP_CLASS"] + 1e-12) != [(at["TEMP_CLASS"], 0, 1)] or \
            changes("tsel", at["BAND_SEARCH"], at["BAND_SEARCH"] + 1e-12) != [(at["BAND_SEARCH"], 1, 0)]:
        misses.append("tsel not high for TEMP_CLASS alone")
    if len([c for c in changes("cb", at["BAND_SEARCH"], at["ACQUIRE"])]) > 12:
        misses.append("more band changes than five SAR steps and the band choice")
    if changes("preset", at["BAND_SEARCH"], at["ACQUIRE"]) or \
            changes("preset", at["ACQUIRE"], at["ACQUIRE"] + 1e-12) != [(at["ACQUIRE"], 1, 0)]:
        misses.append("preset not held through the search and let go at ACQUIRE")
    rephase(cl, misses, at["REPHASE"], at["LOCK_CHECK"], at["LOCKED"])


def rephase(cl, misses, t_rp, t_check, t_locked):
    """One re-phase and its watch, from the REPHASE at t_rp through LOCK_CHECK at t_check to
    LOCKED at t_locked: div_rstn low four clk_log cycles, act_clr after the first paired edges,
    act ignored two cycles before the watch, the FLL current off from the re-phase until LOCKED,
    and a watch of at least 4096 reference cycles."""
    cyc = 4 / cl.loop.f_ref_hz

    def changes(field, t0, t1):
        return [(t, o, n) for t, k, o, n in cl.events if k == field and t0 <= t < t1]

    low = changes("div_rstn", t_rp, t_check)
    if len(low) != 2 or abs(low[1][0] - low[0][0] - 4 * cyc) > 1e-12:
        misses.append(f"div_rstn low {[(t - cl.t_start) * 1e6 for t, _, _ in low]} us")
    else:
        clr = [t for t, o, n in changes("act_clr", low[1][0], t_check) if n == 1]
        if not clr or clr[0] - low[1][0] < 2 * cyc - 1e-12:
            misses.append("act_clr not after the first paired edges")
        elif t_check - clr[0] < 3 * cyc - 1e-12:
            misses.append("act not ignored two cycles before the watch")
    fll = changes("fll_en", t_rp, t_locked + 1e-12)
    if fll != [(t_rp, 1, 0), (t_locked, 0, 1)]:
        misses.append("FLL current not off from the re-phase through the watch")
    if t_locked - t_check < 4096 / cl.loop.f_ref_hz - 1e-12:
        misses.append("watch shorter than 4096 reference cycles")


def lock_point(cl):
    """Band, fine code and vtune now, with vtune's margins to V_lo and V_hi (V, inside > 0)."""
    v = float(cl.out.vtune_v)
    v_lo, v_hi = window_at(cl.p, cl.loop.temp_c)
    return cl.ctl["cb"], cl.ctl["units"], v, v - v_lo, v_hi - v


async def cold_start(dut, misses, temp_c, cls):
    cl = Closed(dut, P, F_REF, temp_c)
    await cl.start()
    if not await lock(cl, misses):
        return
    t_lock = cl.now_s()
    band, units, v, m_lo, m_hi = lock_point(cl)
    status = await cl.read(STATUS)
    got = (status >> 5) & 3
    if class_of(P, temp_c) != cls:
        misses.append(f"the parameter set classes {temp_c} C as {class_of(P, temp_c)}, not {cls}")
    if got != class_of(P, temp_c):
        misses.append(f"class {got}, vptat against the thresholds gives {class_of(P, temp_c)}")
    if cl.ctl["psel"] != (2, 1, 0)[cls]:
        misses.append(f"preset tap {cl.ctl['psel']} for class {cls}")
    if units != FINE_START[cls]:
        misses.append(f"fine code {units} at lock, class start {FINE_START[cls]}")
    want = search_codes(P, 16 * F_REF, temp_c)
    if band not in want:
        misses.append(f"band {band}, the band choice on the parameter set gives {sorted(want)}")
    if min(m_lo, m_hi) < 0:
        misses.append(f"lock point outside the window: vtune {v:.3f} V, margins {m_lo*1e3:.1f} / {m_hi*1e3:.1f} mV")
    sequence(cl, misses)
    lo, hi = code_window(P)
    await cl.run(50e-6)
    if cl.ctl["state_name"] != "LOCKED":
        misses.append(f"left LOCKED: {cl.ctl['state_name']}")
    _, units_end, v_end, m_lo_end, m_hi_end = lock_point(cl)
    if min(m_lo_end, m_hi_end) < 0 or units_end != units:
        misses.append(f"50 us after lock: vtune {v_end:.3f} V, margins {m_lo_end*1e3:.1f} / "
                      f"{m_hi_end*1e3:.1f} mV, fine {units_end}")
    pe = max(abs(x) for x in cl.out.phase_error_s[-256:])
    if pe > 20e-12:
        misses.append(f"phase error {pe*1e12:.1f} ps 50 us after lock")
    common(cl, misses)
    FIGURES["lock_us"] = (t_lock - cl.t_start) * 1e6
    return (f"lock point: band {band}, fine {units}, vtune {v:.4f} V, margin to V_lo {m_lo*1e3:.1f} mV, "
            f"to V_hi {m_hi*1e3:.1f} mV; code window {lo}..{hi}; lock at {(t_lock - cl.t_start)*1e6:.1f} us, "
            f"|pe| {pe*1e12:.2f} ps")


@cocotb.test()
async def cold_start_cold(dut):
    await case(dut, "cold_start_cold", lambda d, m: cold_start(d, m, -40.0, 0))


@cocotb.test()
async def cold_start_mid(dut):
    await case(dut, "cold_start_mid", lambda d, m: cold_start(d, m, 27.0, 1))


@cocotb.test()
async def cold_start_hot(dut):
    await case(dut, "cold_start_hot", lambda d, m: cold_start(d, m, 125.0, 2))


# references outside the range: BAND_FAIL, never LOCKED

async def band_fail(cl, misses, f_ref):
    """Runs until BAND_FAIL or LOCKED, then 20 us more; a miss unless the logic ends in BAND_FAIL
    and never set LOCKED."""
    await cl.run(LOCK_TIMEOUT_S, until=lambda s: s.ctl["band_fail"] or s.ctl["locked"])
    await cl.run(20e-6)
    if not cl.ctl["band_fail"]:
        misses.append(f"no BAND_FAIL (state {cl.ctl['state_name']}, band {cl.ctl['cb']})")
    if cl.locked_ever:
        misses.append(f"LOCKED was set on band {cl.ctl['cb']} at {f_ref/1e6:.2f} MHz")
    common(cl, misses)


async def out_of_range(dut, misses, f_ref, program_window):
    cl = Closed(dut, P, f_ref, 27.0)
    await cl.start()
    note = "default window"
    if program_window:
        lo, hi = code_window(P)
        await cl.write(WIN_MIN, lo)
        await cl.write(WIN_MAX, hi)
        note = f"window {lo}..{hi} from the parameter set's band table"
    await band_fail(cl, misses, f_ref)
    if not (cl.ctl["iso"] and not cl.ctl["fll_en"]):
        misses.append("loop not left open in BAND_FAIL")
    count = (await cl.read(COUNT_HI)) * 256 + await cl.read(COUNT_LO)
    return f"{note}; end code {cl.ctl['cb']}, count {count}"


@cocotb.test()
async def ref_200mhz(dut):
    await case(dut, "ref_200mhz", lambda d, m: out_of_range(d, m, 200e6, False))


@cocotb.test()
async def ref_238mhz(dut):
    await case(dut, "ref_238mhz", lambda d, m: out_of_range(d, m, 238e6, True))


@cocotb.test()
async def ref_262mhz(dut):
    await case(dut, "ref_262mhz", lambda d, m: out_of_range(d, m, 262e6, True))


@cocotb.test()
async def ref_300mhz(dut):
    await case(dut, "ref_300mhz", lambda d, m: out_of_range(d, m, 300e6, False))


# 4 MHz outside each end of the range, with the reset window and with the window set at test

F_RANGE = (243.75e6, 256.25e6)
T_TEST = 27.0


def window_margins_at_test(p, temp_c):
    """How far the window reaches beyond the bands kept at the range's ends at the test
    temperature: (below the band at 4.1 GHz, above the band at 3.9 GHz), from the parameter
    set's band table (see window_set_at_test)."""
    lo, hi = code_window(p, 16 * F_RANGE[0], 16 * F_RANGE[1])
    return (max(search_codes(p, 16 * F_RANGE[1], temp_c)) - lo,
            hi - min(search_codes(p, 16 * F_RANGE[0], temp_c)))


async def window_set_at_test(cl, misses, temp_c=T_TEST):
    """The code window set at test. The die at its test temperature gets the reference at each
    end of the range in turn, 256.25 and 243.75 MHz (4.1 and 3.9 GHz at 16 x); each time the
    logic runs its band search with the reset window and locks, and the band it keeps is read
    from CB: B_hi at 256.25 MHz, B_lo at 243.75 MHz. The window is then written as
    WIN_MIN = B_hi - d_lo and WIN_MAX = B_lo + d_hi, where d_lo is how far below the band kept at
    4.1 GHz at the test temperature the bands kept at 4.1 GHz reach over -40 to 125 C (at -40,
    27 and 125 C and at each edge of each temperature class, each count anywhere in its spread),
    and d_hi how far above the band kept at 3.9 GHz at the test temperature the bands kept at
    3.9 GHz reach, both read from bench blocks' band table. The die's own process sets B_hi
    and B_lo; the table gives only the temperature's share. cl starts at 256.25 MHz. Returns
    (B_hi, B_lo, WIN_MIN, WIN_MAX)."""
    bands = []
    for i, f_ref in enumerate((F_RANGE[1], F_RANGE[0])):
        if i:
            await cl.write(CTRL, 0x0D)      # restart, then the reference moves
            if not await cl.wait_state("BIAS_WAIT", 2e-6):
                misses.append(f"no restart (state {cl.ctl['state_name']})")
            cl.set_ref(f_ref)
        if not await lock(cl, misses):
            return None
        bands.append(await cl.read(CB))
    b_hi, b_lo = bands
    d_lo, d_hi = window_margins_at_test(cl.p, temp_c)
    lo, hi = max(0, b_hi - d_lo), min(31, b_lo + d_hi)
    await cl.write(WIN_MIN, lo)
    await cl.write(WIN_MAX, hi)
    if (await cl.read(WIN_MIN), await cl.read(WIN_MAX)) != (lo, hi):
        misses.append("the window set at test does not read back")
    return b_hi, b_lo, lo, hi


async def outside_by_4mhz(dut, misses, f_ref, at_test):
    cl = Closed(dut, P, F_RANGE[1] if at_test else f_ref, T_TEST)
    await cl.start()
    note = f"reset window {RTL['WIN_MIN']}..{RTL['WIN_MAX']}"
    if at_test:
        got = await window_set_at_test(cl, misses)
        if got is None:
            return "no lock at the range's ends"
        b_hi, b_lo, lo, hi = got
        note = (f"window {lo}..{hi} set at test from band {b_hi} at {F_RANGE[1]/1e6:.2f} MHz and "
                f"band {b_lo} at {F_RANGE[0]/1e6:.2f} MHz")
        await cl.write(CTRL, 0x0D)          # restart, then the reference moves
        if not await cl.wait_state("BIAS_WAIT", 2e-6):
            misses.append(f"no restart (state {cl.ctl['state_name']})")
        cl.set_ref(f_ref)
        cl.locked_ever = False
    await band_fail(cl, misses, f_ref)
    return f"{note}; {f_ref/1e6:.2f} MHz: end code {cl.ctl['cb']}, state {cl.ctl['state_name']}"


@cocotb.test()
async def ref_239m75_reset_window(dut):
    await case(dut, "ref_239m75_reset_window", lambda d, m: outside_by_4mhz(d, m, 239.75e6, False))


@cocotb.test()
async def ref_239m75_test_window(dut):
    await case(dut, "ref_239m75_test_window", lambda d, m: outside_by_4mhz(d, m, 239.75e6, True))


@cocotb.test()
async def ref_260m25_reset_window(dut):
    await case(dut, "ref_260m25_reset_window", lambda d, m: outside_by_4mhz(d, m, 260.25e6, False))


@cocotb.test()
async def ref_260m25_test_window(dut):
    await case(dut, "ref_260m25_test_window", lambda d, m: outside_by_4mhz(d, m, 260.25e6, True))


# a start near 15x or 17x: never LOCKED at the wrong ratio

def band_near(f_target, fine, vtune_v, temp_c):
    return min(range(32), key=lambda b: abs(f_table(P, b, fine, vtune_v, temp_c) - f_target))


async def harmonic(dut, misses, ratio):
    cl = Closed(dut, P, F_REF, 27.0)
    band = band_near(ratio * F_REF, 7, 0.6, 27.0)
    await cl.start()
    await cl.write(CB_OVR, band)
    await cl.write(FINE_OVR, 7)
    await cl.write(CTRL, 0x19)          # run, track, override
    await cl.run(600e-6, until=lambda s: s.ctl["lost"])
    if cl.locked_ever:
        misses.append("LOCKED was set")
    f = cl.out.f_vco_hz / cl.loop.f_ref_hz
    common(cl, misses)
    return f"band {band} forced, ratio at the end {f:.3f}, state {cl.ctl['state_name']}"


@cocotb.test()
async def harmonic_15x(dut):
    await case(dut, "harmonic_15x", lambda d, m: harmonic(d, m, 15))


@cocotb.test()
async def harmonic_17x(dut):
    await case(dut, "harmonic_17x", lambda d, m: harmonic(d, m, 17))


# outputs known in reset and after it, with the inputs unknown

@cocotb.test()
async def reset_x(dut):
    outputs = ("rdata", "cb", "fb", "iso", "preset", "psel0", "psel1", "tsel", "gear", "fll_en",
               "act_clr", "div_rstn", "cnt_rstn", "log_rstn", "en", "pd", "locked", "band_fail",
               "lost", "fine_exhausted", "standby")
    unknown = set()

    def look():
        for name in outputs:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(name)

    misses = []
    try:
        dut.log_half_fs.value = 8000000
        dut.cnt_half_fs.value = 0
        dut.rst_n.value = 0
        for name in ("lo", "hi", "act", "we"):
            getattr(dut, name).value = Logic("X")
        await Timer(1, unit="ns")
        look()
        await Timer(100, unit="ns")
        look()
        await FallingEdge(dut.clk_log)
        dut.we.value = 0
        dut.rst_n.value = 1
        for _ in range(8):
            await FallingEdge(dut.clk_log)
            look()
        # clk_cnt never ran: a count still ends, with its result marked invalid
        for name in ("lo", "hi", "act"):
            getattr(dut, name).value = 0
        for _ in range(16):
            await FallingEdge(dut.clk_log)
            look()
        if unknown:
            misses.append("unknown: " + ", ".join(sorted(unknown)))
    except Exception as e:
        misses.append(f"error: {e}")
    with open(RESULTS, "a") as f:
        f.write(json.dumps({"case": "reset_x", "pass": not misses, "misses": misses,
                            "note": f"{len(outputs)} outputs watched", "x_outputs": len(unknown)}) + "\n")


# a loop that cannot reach 16x by 2 MHz slips: act seen, never LOCKED

@cocotb.test()
async def slip_2mhz(dut):
    async def body(dut, misses):
        band, fine = 15, 15
        f_floor = f_table(P, band, fine, float(P.vco_vtune_v[-1]), 27.0)
        f_ref = (f_floor - 2e6) / 16
        cl = Closed(dut, P, f_ref, 27.0)
        await cl.start()
        await cl.write(CB_OVR, band)
        await cl.write(FINE_OVR, fine)
        await cl.write(CTRL, 0x19)
        await cl.run(600e-6, until=lambda s: s.ctl["lost"])
        checks = sum(1 for t, k, o, n in cl.events if k == "state" and n == 6)
        if cl.locked_ever:
            misses.append("LOCKED was set")
        if not cl.ctl["lost"]:
            misses.append(f"not LOST after 600 us (state {cl.ctl['state_name']})")
        off = cl.out.f_vco_hz - 16 * cl.loop.f_ref_hz
        common(cl, misses)
        slips = sum(r[3] for r in cl.trace)
        return f"reference 2 MHz beyond the VCO's reach, VCO {off/1e6:+.2f} MHz off at the end, {checks} lock checks, {slips} slips"
    await case(dut, "slip_2mhz", body)


# re-phase with act latched from a PFD that held UP, divided edge leading refd by 0.5 ns

@cocotb.test()
async def rephase_up_held(dut):
    async def body(dut, misses):
        p = copy.deepcopy(P)
        period = 1.0 / F_REF
        t_vco = period / 16
        # the pfd's ref path 0.5 ns longer than the middle of the /8's release window, and the
        # divided edges half a VCO period off it: the first after the release leads the pfd's
        # refd by 0.5 ns +- T_vco/2, whichever /2 parity
        centre = release_centre_s(float(P.at(P.div8_release_s, 27.0)), float(P.at(P.div8_rstn_s, 27.0)),
                                  float(P.at(P.div8_first_s, 27.0)), 16 * F_REF)
        p.pfd_ref_delay_s[:] = centre + 0.5e-9
        pfd_off = (float(P.at(P.refd_delay_s, 27.0)) + centre + 0.5e-9
                   - float(P.at(P.sample_delay_s, 27.0))) % period
        p.fdiv_delay_s[:] = (pfd_off - 0.5e-9 + 0.5 * t_vco) % t_vco + 2 * t_vco
        cl = Closed(dut, p, F_REF, 27.0)
        state = {"armed": True, "lead": None, "act_at_release": None}

        def inject(s, act):
            # as the logic starts the re-phase, the PFD holds UP and act is latched
            if s.ctl["state_name"] == "REPHASE" and state["armed"]:
                state["armed"] = False
                lp = s.loop
                lp.pfd.up_since = lp.t_s - 3e-9
                lp.fll.act = True
                return 1
            if s.ctl["state_name"] == "LOCK_CHECK" and state["lead"] is None:
                lp = s.loop
                off = lp.el["pfd_ref_offset"]
                te = lp.pending[0] if lp.pending else \
                    lp.t_s + (lp.c_next - lp.cyc - lp.fr) / lp.f_last + lp.el["fdiv_delay_s"]
                lead = (lp.t_s + off - te) % period
                state["lead"] = lead if lead < period / 2 else lead - period
            return act

        cl.act_force = inject
        await cl.start()
        if not await cl.wait_state("REPHASE", LOCK_TIMEOUT_S):
            misses.append(f"no re-phase (state {cl.ctl['state_name']})")
            return
        t_rp = cl.now_s()
        ok = await lock(cl, misses, 60e-6)
        if ok and cl.now_s() - t_rp > 20e-6:
            misses.append(f"LOCKED only {(cl.now_s() - t_rp)*1e6:.1f} us after the re-phase (a retry)")
        clears = [t for t, k, o, n in cl.events if k == "act_clr" and n == 1 and t > t_rp]
        if not clears:
            misses.append("no act_clr after the release")
        lead = state["lead"]
        if lead is None or not (0.35e-9 <= lead <= 0.65e-9):
            misses.append(f"divided edge lead {lead} s, not about 0.5 ns")
        common(cl, misses)
        lead_ns = float("nan") if lead is None else lead * 1e9
        return f"divided edge leads refd by {lead_ns:.2f} ns; LOCKED {(cl.now_s() - t_rp)*1e6:.1f} us after the re-phase began"
    await case(dut, "rephase_up_held", body)


# 500 us of standby, every code kept, the wake sequence in order

@cocotb.test()
async def standby_500us(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        if not await lock(cl, misses):
            return
        cb0, units0 = cl.ctl["cb"], cl.ctl["units"]
        await cl.run(10e-6)
        t0 = cl.now_s()
        await cl.write(CTRL, 0x0B)          # run, standby, track
        gated = []                          # the gated clock's rising edges while asleep

        async def watch_gate():
            while True:
                await RisingEdge(dut.dut.gclk_log)
                gated.append(cl.now_s())
        watcher = cocotb.start_soon(watch_gate())
        await cl.run(500e-6, chunk_cyc=4096)
        watcher.cancel()
        if cl.ctl["state_name"] != "STANDBY" or cl.ctl["en"]:
            misses.append(f"not in standby: {cl.ctl['state_name']}, en {cl.ctl['en']}")
        # the logic's clock stops within 20 us (the act window of 1024 cycles is the longest wait)
        late = [t for t in gated if t > t0 + 20e-6]
        if late:
            misses.append(f"the gated clock ran on in standby: {len(late)} edges after 20 us")
        t_gate = (gated[-1] - t0) * 1e6 if gated else float("nan")
        pe_wake = []
        t_w = cl.now_s()
        cl.pe_hook = lambda t1, pe: pe_wake.extend(
            abs(x) for i, x in enumerate(pe) if 1e-6 <= t1 + i / F_REF - t_w <= 2e-6 and x == x)
        await cl.write(CTRL, 0x09)
        ok = await lock(cl, misses, 40e-6)
        t_iso_open = cl.first_event("iso", 1, t0)
        t_off = cl.first_event("en", 0, t0)
        t_on = cl.first_event("en", 1, t0)
        t_iso_close = cl.first_event("iso", 0, t0)
        t_gear = cl.first_event("gear", 1, t0)
        t_gear_off = cl.first_event("gear", 0, t0)
        t_fll = cl.first_event("fll_en", 1, t_on or t0)
        if None in (t_iso_open, t_off, t_on, t_iso_close, t_gear, t_gear_off, t_fll):
            misses.append("a step of the standby sequence is missing")
        else:
            if not t_iso_open < t_off:
                misses.append("iso did not open before the pumps stopped")
            if abs((t_iso_close - t_on) - 64e-9) > 1e-12:
                misses.append(f"pump on {(t_iso_close - t_on)*1e9:.1f} ns after VCO, not 64 ns")
            if abs(t_gear - t_iso_close) > 1e-12:
                misses.append("gear not with the pump's restart")
            if t_gear_off - t_gear < 0.5e-6 - 1e-12:
                misses.append(f"geared only {(t_gear_off - t_gear)*1e6:.3f} us")
            if t_fll < t_gear_off:
                misses.append("FLL current on before the re-phase and watch")
            rp = cl.first_event("div_rstn", 0, t_on)
            if rp is None or rp < t_gear_off:
                misses.append("no re-phase after the gear")
        if (cl.ctl["cb"], cl.ctl["units"]) != (cb0, units0):
            misses.append(f"codes {cb0}/{units0} became {cl.ctl['cb']}/{cl.ctl['units']}")
        for t, k, o, n in cl.events:
            if t0 < t < (t_fll or 1.0) and k in ("cb", "units"):
                misses.append(f"{k} moved {o} -> {n} at {(t - cl.t_start)*1e6:.2f} us")
        common(cl, misses)
        pe = max(pe_wake) if pe_wake else float("nan")
        FIGURES["wake_pe_ps"] = pe * 1e12
        FIGURES["lock_us"] = (cl.now_s() - t_w) * 1e6
        return (f"band {cb0}, fine {units0} kept; the gated clock's last edge {t_gate:.2f} us into "
                f"standby; |pe| 1..2 us after wake {pe*1e12:.2f} ps; relocked {(cl.now_s() - t_w)*1e6:.1f} us after wake")
    await case(dut, "standby_500us", body)


# a wake far off frequency: LOCKED only once the slipping has stopped

@cocotb.test()
async def wake_large_offset(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        if not await lock(cl, misses):
            return
        await cl.run(10e-6)
        await cl.write(CTRL, 0x0B)
        await cl.run(2e-6)
        cl.loop.temp_c = 125.0
        df = f_table(P, cl.ctl["cb"], cl.ctl["units"], cl.out.vtune_v, 125.0) - 16 * F_REF
        await cl.run(100e-6, chunk_cyc=4096)
        t_w = cl.now_s()
        slips = []
        cl.pe_hook = lambda t1, pe: slips.append((cl.now_s(), cl.out.slips if cl.out else 0))
        await cl.write(CTRL, 0x09)
        ok = await lock(cl, misses, 200e-6)
        t_lock = cl.now_s()
        await cl.run(20e-6)
        after = sum(r[3] for r in cl.trace if r[0] > t_lock)
        before = sum(r[3] for r in cl.trace if t_w < r[0] <= t_lock)
        if after:
            misses.append(f"{after} slips after LOCKED")
        if ok and cl.ctl["state_name"] != "LOCKED":
            misses.append(f"left LOCKED: {cl.ctl['state_name']}")
        common(cl, misses)
        FIGURES["lock_us"] = (t_lock - t_w) * 1e6
        return (f"wake {df/1e6:+.2f} MHz off at 125 C, {before} slips before LOCKED, "
                f"LOCKED {(t_lock - t_w)*1e6:.1f} us after wake")
    await case(dut, "wake_large_offset", body)


# a reference step that slips the locked loop past the helper's dead zone: a relock (the helper's
# pull, the re-phase and the watch), then LOCKED with the helper silent

REF_STEP_HZ = 1.5e6             # 24 MHz at the VCO
RELOCK_WATCH_S = 100e-6         # the helper's silence is watched this long after LOCKED again


def relock_events(cl, after_s):
    """Times after after_s at which a relock began (LOCKED -> ACQUIRE)."""
    return [t for t, k, o, n in cl.events
            if k == "state" and t > after_s and (STATES[o], STATES[n]) == ("LOCKED", "ACQUIRE")]


@cocotb.test()
async def relock_ref_step(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        if not await lock(cl, misses):
            return
        await cl.run(10e-6)
        t_step = cl.now_s()
        # the VCO lags the step by its own share until the loop follows; 15x and 17x stay far outside
        cl.ratio_tol = 0.002 + 2 * abs(REF_STEP_HZ) / F_REF
        cl.set_ref(F_REF + REF_STEP_HZ)
        # until LOCKED again after a relock, or LOST
        ok = await cl.run(300e-6, until=lambda s: s.ctl["lost"] or (
            s.ctl["state_name"] == "LOCKED" and relock_events(s, t_step)))
        rl = relock_events(cl, t_step)
        slips_step = sum(r[3] for r in cl.trace if r[0] > t_step and (not rl or r[0] <= rl[0]))
        dz = float(P.at(P.fll_dz_s, 27.0))
        if slips_step / (16 * cl.loop.f_ref_hz) < dz:
            misses.append(f"{slips_step} slips after the step, not past the dead zone {dz*1e9:.2f} ns")
        if not rl:
            misses.append(f"no relock began after the step ({slips_step} slips, state {cl.ctl['state_name']})")
        if not ok or cl.ctl["state_name"] != "LOCKED":
            misses.append(f"not LOCKED again within 300 us of the step (state {cl.ctl['state_name']})")
            common(cl, misses)
            return f"{slips_step} slips after the step, {len(rl)} relocks"
        t_back = cl.now_s()
        states = [(t, STATES[n]) for t, k, o, n in cl.events if k == "state" and rl[-1] < t < t_back]
        t_rp = [t for t, n in states if n == "REPHASE"][-1]
        t_check = next(t for t, n in states if t > t_rp and n == "LOCK_CHECK")
        checks = sum(1 for _, n in states if n == "LOCK_CHECK")
        rephase(cl, misses, t_rp, t_check, t_back)
        # the helper silent: no act, no PFD pulse past the dead zone, no slip, still LOCKED
        cl.loop.pfd_widest_s = 0.0
        await cl.run(RELOCK_WATCH_S)
        after = [r for r in cl.trace if r[0] > t_back]
        acts = sum(r[4] for r in after)
        slips_after = sum(r[3] for r in after)
        left = [(t, STATES[n]) for t, k, o, n in cl.events if k == "state" and t > t_back]
        lead = cl.loop.pfd_widest_s - float(P.at(P.fll_t_reset_s, 27.0))
        if left:
            misses.append(f"left LOCKED after the relock: {left[0][1]} at {(left[0][0] - t_back)*1e6:.1f} us")
        if acts:
            misses.append(f"act seen {acts} times in the {RELOCK_WATCH_S*1e6:.0f} us after the relock")
        if lead >= dz:
            misses.append(f"a PFD pulse {lead*1e9:.2f} ns past its pair, beyond the dead zone {dz*1e9:.2f} ns")
        if slips_after:
            misses.append(f"{slips_after} slips after the relock")
        n_reg = await cl.read(RELOCKS)
        if n_reg != len(rl):
            misses.append(f"RELOCKS reads {n_reg}, {len(rl)} relocks ran")
        pe = max(abs(x) for x in cl.out.phase_error_s[-256:])
        if pe > 5e-12:
            misses.append(f"|pe| {pe*1e12:.2f} ps at the end of the watch")
        common(cl, misses)
        FIGURES["lock_us"] = (t_back - t_step) * 1e6
        return (f"reference {REF_STEP_HZ/1e6:+.2f} MHz at {(t_step - cl.t_start)*1e6:.1f} us: {slips_step} slips "
                f"({slips_step / (16 * cl.loop.f_ref_hz)*1e9:.2f} ns of VCO periods), "
                f"relock began {(rl[0] - t_step)*1e6:.2f} us after the step, {len(rl)} relocks (RELOCKS {n_reg}), "
                f"{checks} lock checks in the last; relock time {(t_back - t_step)*1e6:.1f} us from the step "
                f"({(t_back - rl[-1])*1e6:.1f} us from the relock's start); over {RELOCK_WATCH_S*1e6:.0f} us "
                f"after: {acts} act, widest PFD lead {lead*1e9:.2f} ns (dead zone {dz*1e9:.2f} ns), "
                f"|pe| {pe*1e12:.2f} ps")
    await case(dut, "relock_ref_step", body)


# a reference that walks beyond the band's reach with tracking off: the relock's checks fail and
# run out, LOST

async def walk_beyond_reach(cl):
    """Tracking off, walk the reference in 100 us to 2 MHz (at the VCO) beyond what the locked
    band reaches at vtune's top, then wait up to 600 us for LOST; the band and the end's f_ref."""
    await cl.write(CTRL, 0x01)          # run, tracking off
    band, units = cl.ctl["cb"], cl.ctl["units"]
    f_end = (f_table(P, band, units, float(P.vco_vtune_v[-1]), 27.0) - 2e6) / 16
    n = 100
    for i in range(1, n + 1):
        cl.set_ref(F_REF + (f_end - F_REF) * i / n)
        await cl.run(1e-6)
    await cl.run(600e-6, until=lambda s: s.ctl["lost"])
    return band, f_end


@cocotb.test()
async def relock_runs_out(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        if not await lock(cl, misses):
            return
        t0 = cl.now_s()
        band, f_end = await walk_beyond_reach(cl)
        rl = relock_events(cl, t0)
        states = [STATES[n] for t, k, o, n in cl.events if k == "state" and rl and t > rl[0]]
        checks = states.count("LOCK_CHECK")
        if not cl.ctl["lost"]:
            misses.append(f"not LOST 600 us after the ramp (state {cl.ctl['state_name']})")
        if len(rl) != 1:
            misses.append(f"{len(rl)} relocks began, not one")
        if "LOCKED" in states:
            misses.append("LOCKED again while the reference lies beyond the band's reach")
        if checks != RTL["RETRIES"]:
            misses.append(f"{checks} lock checks after the relock began, not RETRIES = {RTL['RETRIES']}")
        n_reg = await cl.read(RELOCKS)
        if n_reg != len(rl):
            misses.append(f"RELOCKS reads {n_reg}, {len(rl)} relocks ran")
        off = cl.out.f_vco_hz - 16 * cl.loop.f_ref_hz
        common(cl, misses)
        return (f"reference to {f_end/1e6:.2f} MHz in 100 us, VCO {off/1e6:+.2f} MHz off at the end; "
                f"{len(rl)} relocks (RELOCKS {n_reg}), {checks} lock checks, then {cl.ctl['state_name']}")
    await case(dut, "relock_runs_out", body)


# after LOST, a restart from the register bus searches again and locks: the relock after a loss
# of lock, timed from the restart

@cocotb.test()
async def restart_after_lost(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        if not await lock(cl, misses):
            return
        band, f_end = await walk_beyond_reach(cl)
        if not cl.ctl["lost"]:
            misses.append(f"not LOST 600 us after the ramp (state {cl.ctl['state_name']})")
            return
        t_restart = cl.now_s()
        await cl.write(CTRL, 0x0D)          # restart, tracking on
        if not await lock(cl, misses):
            return
        t_lock = cl.now_s()
        if cl.ctl["lost"]:
            misses.append("LOST still reads 1 in LOCKED")
        if cl.ctl["cb"] == band:
            misses.append(f"LOCKED again on band {band}, which could not reach {16 * f_end / 1e9:.4f} GHz")
        common(cl, misses)
        FIGURES["lock_us"] = (t_lock - t_restart) * 1e6
        return (f"LOST at {f_end/1e6:.2f} MHz on band {band}; restarted, LOCKED on band {cl.ctl['cb']} "
                f"{(t_lock - t_restart)*1e6:.1f} us after the restart")
    await case(dut, "restart_after_lost", body)


# a drift of the wanted frequency runs the fine bank to each end

async def drift(dut, misses, end_code, spacing, ramp_us=200):
    cl = Closed(dut, P, F_REF, 27.0)
    await cl.start()
    await cl.write(SPACING, spacing)
    if not await lock(cl, misses):
        return
    t0 = cl.now_s()
    # end where vtune sits 70 mV beyond its window edge with the bank at end_code
    v_lo, v_hi = float(P.at(P.window_v_lo_v, 27.0)), float(P.at(P.window_v_hi_v, 27.0))
    v_end = v_lo - 0.07 if end_code == 0 else v_hi + 0.07
    f_end = f_table(P, cl.ctl["cb"], end_code, v_end, 27.0) / 16
    least = spacing * 64 * 4 / max(F_REF, f_end)
    n = ramp_us
    for i in range(1, n + 1):
        cl.set_ref(F_REF + (f_end - F_REF) * i / n)
        await cl.run(1e-6)
    await cl.run(100e-6)
    fine_end = cl.ctl["units"]
    exhausted = cl.ctl["fine_exhausted"]
    steps = [(t, o, nn) for t, k, o, nn in cl.events if k == "units" and t > t0]
    if fine_end != end_code:
        misses.append(f"fine code {fine_end}, not {end_code}")
    if not exhausted:
        misses.append("fine_exhausted not set")
    for (ta, oa, na), (tb, ob, nb) in zip(steps, steps[1:]):
        if tb - ta < max(7.5e-6, least - 1e-12):
            misses.append(f"steps {(tb - ta)*1e6:.2f} us apart")
            break
    if any(abs(nn - o) != 1 for _, o, nn in steps):
        misses.append("a step of more than one unit")
    # back to the middle, then the flag clears
    for i in range(1, n + 1):
        cl.set_ref(f_end + (F_REF - f_end) * i / n)
        await cl.run(1e-6)
    await cl.write(STATUS, 0x08)
    await cl.run(2e-6)
    if cl.ctl["fine_exhausted"]:
        misses.append("fine_exhausted did not clear")
    if cl.locked_ever and cl.ctl["state_name"] != "LOCKED":
        misses.append(f"lock lost during the drift: {cl.ctl['state_name']}")
    common(cl, misses)
    return f"reference to {f_end/1e6:.2f} MHz and back; {len(steps)} steps to code {fine_end}, least spacing " + (
        f"{min(tb - ta for (ta, _, _), (tb, _, _) in zip(steps, steps[1:]))*1e6:.2f} us" if len(steps) > 1 else "-")


@cocotb.test()
async def drift_to_code_0(dut):
    await case(dut, "drift_to_code_0", lambda d, m: drift(d, m, 0, 8))


@cocotb.test()
async def drift_to_code_15(dut):
    await case(dut, "drift_to_code_15", lambda d, m: drift(d, m, 15, 12))


# the same drifts ten times slower (2 ms each way): within what one unit per least spacing follows

@cocotb.test()
async def drift_slow_to_code_0(dut):
    await case(dut, "drift_slow_to_code_0", lambda d, m: drift(d, m, 0, 8, ramp_us=2000))


@cocotb.test()
async def drift_slow_to_code_15(dut):
    await case(dut, "drift_slow_to_code_15", lambda d, m: drift(d, m, 15, 12, ramp_us=2000))


# a reset in the middle of band search

@cocotb.test()
async def reset_in_search(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        await cl.run(LOCK_TIMEOUT_S, until=lambda s: s.ctl["state_name"] == "BAND_SEARCH"
                     and int(dut.dut.sar_bit.value) == 2)
        await Timer(5, unit="ns")
        want = dict(en=0, pd=None, iso=1, preset=1, fll_en=0, act_clr=1, div_rstn=0, locked=0,
                    band_fail=0, lost=0, cb=16, units=7, gear=0, tsel=0)

        def check(s):
            for k, v in want.items():
                if v is not None and s.ctl[k] != v:
                    misses.append(f"{k} = {s.ctl[k]} in reset")
            if int(dut.pd.value) != 1:
                misses.append("pd not high in reset")

        await cl.pulse_reset(200e-9, check)
        await lock(cl, misses)
        common(cl, misses)
        return f"relocked on band {cl.ctl['cb']}"
    await case(dut, "reset_in_search", body)


# register writes and reads

@cocotb.test()
async def registers(dut):
    async def body(dut, misses):
        cl = Closed(dut, P, F_REF, 27.0)
        await cl.start()
        defaults = {CTRL: 0x09, CB_OVR: 16, FINE_OVR: 7, WIN_MIN: RTL["WIN_MIN"], WIN_MAX: RTL["WIN_MAX"],
                    BAND_TOL: 12, SPACING: 8, 0xD: 0, 0xE: 0, 0xF: 0}
        for a, v in defaults.items():
            got = await cl.read(a)
            if got != v:
                misses.append(f"reg {a:#x} reads {got:#x} after reset, not {v:#x}")
        masks = {CB_OVR: 0x1F, FINE_OVR: 0x0F, WIN_MIN: 0x1F, WIN_MAX: 0x1F, BAND_TOL: 0xFF, SPACING: 0xFF}
        for a, m in masks.items():
            for pat in (0x55, 0xAA):
                await cl.write(a, pat)
                got = await cl.read(a)
                if got != pat & m:
                    misses.append(f"reg {a:#x} wrote {pat:#x}, reads {got:#x}")
            await cl.write(a, defaults[a])
        for a in (STATE, CB, FINE, COUNT_LO, COUNT_HI, 0xD):
            before = await cl.read(a)
            await cl.write(a, 0xFF)
            after = await cl.read(a)
            if a != STATE and after != before:
                misses.append(f"read-only reg {a:#x} changed {before:#x} -> {after:#x}")
        # a window that excludes every in-range band: BAND_FAIL
        await cl.write(WIN_MIN, 31)
        await cl.write(WIN_MAX, 31)
        await cl.write(CTRL, 0x0D)          # restart
        if await cl.read(CTRL) != 0x09:
            misses.append("restart bit does not read 0")
        await cl.run(LOCK_TIMEOUT_S, until=lambda s: s.ctl["band_fail"] or s.ctl["locked"])
        st = await cl.read(STATUS)
        if not (st & 0x02) or cl.locked_ever:
            misses.append(f"narrow window: STATUS {st:#x}, locked ever {cl.locked_ever}")
        await cl.write(WIN_MIN, RTL["WIN_MIN"])
        await cl.write(WIN_MAX, RTL["WIN_MAX"])
        await cl.write(CTRL, 0x0D)
        if not await lock(cl, misses):
            return
        st = await cl.read(STATUS)
        if st & 0x1F != 0x01 or (st >> 5) != 1:
            misses.append(f"STATUS {st:#x} in lock, expected locked and class mid")
        if await cl.read(STATE) != 7:
            misses.append("STATE not LOCKED")
        if await cl.read(CB) != cl.ctl["cb"] or await cl.read(FINE) != cl.ctl["units"]:
            misses.append("CB or FINE differ from the pins")
        await cl.run(10e-6)
        count = (await cl.read(COUNT_HI)) * 256 + await cl.read(COUNT_LO)
        if abs(count - 256) > 1:
            misses.append(f"COUNT {count} in lock")
        await cl.write(CTRL, 0x08)          # run = 0
        await cl.run(1e-6)
        if cl.ctl["state_name"] != "RESET" or cl.ctl["en"] or int(dut.pd.value) != 1:
            misses.append("run = 0 does not power down")
        common(cl, misses)
        return f"count {count} in lock"
    await case(dut, "registers", body)
