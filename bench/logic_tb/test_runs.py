"""Model rows that need the logic: the temperature ramp and the wake, each closed around it."""

import copy
import json
import math
import os

import cocotb
import numpy as np

from closed import (CB_OVR, CTRL, FINE_OVR, Closed, class_spans, f_table, lock_vtune, search_code,
                    search_codes, window_at)
from model.params import load
from model.vco import fine_step_hz

P = load(os.environ["LOGIC_PARAMS"])
RESULTS = os.environ["LOGIC_RESULTS"]
F_LO, F_HI = 243.75e6, 256.25e6
T_MIN, T_MAX = -40.0, 125.0
RAMP_C_PER_S = 20e3
SETTLE_S = 20e-6
UNITS = 15
SPARE_UNITS = 3           # the threshold run's bank keeps this many units over the table's need
REFS = np.linspace(F_LO, F_HI, 801)


def share():
    """(k, n) from LOGIC_SHARE = "k/n": this process runs the plan's runs i with i mod n = k."""
    k, n = (int(x) for x in os.environ.get("LOGIC_SHARE", "0/1").split("/"))
    if not 0 <= k < n:
        raise ValueError(f"LOGIC_SHARE {k}/{n}: k must lie in 0..n-1")
    return k, n


def record(row):
    with open(RESULTS, "a") as f:
        f.write(json.dumps(row) + "\n")


def sure(f_ref, temp_c):
    """The band the search keeps at f_ref, tap and fine code, or None when the band hangs on a
    count's spread (the run would then start from either band)."""
    code, tap, fine = search_code(P, 16 * f_ref, temp_c)
    return (code, tap, fine) if search_codes(P, 16 * f_ref, temp_c) == {code} else None


def residual_refs(temp_c):
    """References in the range whose band ends the search with the least and the largest
    residual (f at the preset above 16 f_ref) at temp_c, among those whose band does not hang
    on a count's spread."""
    best = []
    for f_ref in REFS:
        found = sure(f_ref, temp_c)
        if found is None:
            continue
        code, tap, fine = found
        best.append((f_table(P, code, fine, tap, temp_c) - 16 * f_ref, float(f_ref), code))
    best.sort()
    return best[0], best[-1]


def unit_hz(f_hz, temp_c):
    return fine_step_hz(float(P.at(P.vco_fine_unit_hz, temp_c)), float(P.at(P.vco_fine_unit_f_hz, temp_c)), f_hz)


def room_hz(band, units, vtune_v, temp_c, heating):
    """How far the VCO can still move in the drift's direction before the loop has neither
    vtune inside the window nor a fine unit to step: heating lowers the tank's f, so vtune
    falls toward V_lo and units come out; cooling the other way."""
    v_lo, v_hi = window_at(P, temp_c)
    f_now = f_table(P, band, units, vtune_v, temp_c)
    if heating:
        return f_table(P, band, units, v_lo, temp_c) - f_now + units * unit_hz(f_now, temp_c)
    return f_now - f_table(P, band, units, v_hi, temp_c) + (UNITS - units) * unit_hz(f_now, temp_c)


def least_room_ref(temp_c, heating):
    """The reference in the range whose lock point, after the band choice at temp_c, leaves the
    least room in the drift's direction (from the table), among those whose band does not hang
    on a count's spread."""
    rooms = []
    for f_ref in REFS[::4]:
        found = sure(f_ref, temp_c)
        if found is None:
            continue
        code, _, fine = found
        v = lock_vtune(P, code, fine, 16 * f_ref, temp_c)
        if v is not None:
            rooms.append((room_hz(code, fine, v, temp_c, heating), float(f_ref)))
    return min(rooms)[1]


def threshold_start():
    """The run from a lock point on a threshold: vtune on V_lo with the whole bank in, heating to
    125 C, so that units come out from the start. It starts at the coolest temperature (1 C
    steps from -40 C) from which the table needs at most UNITS - SPARE_UNITS units to 125 C,
    on the band whose reference for that lock point lies in the range nearest 250 MHz.
    Returns (start C, band, reference Hz, units the table needs)."""
    for t_s in np.arange(T_MIN, T_MAX, 1.0):
        v_lo = window_at(P, t_s)[0]
        refs = [(abs(f_table(P, b, UNITS, v_lo, t_s) / 16 - 250e6), b) for b in range(32)
                if F_LO <= f_table(P, b, UNITS, v_lo, t_s) / 16 <= F_HI]
        if not refs:
            continue
        band = min(refs)[1]
        f = f_table(P, band, UNITS, v_lo, t_s)
        need = max((f - f_table(P, band, UNITS, window_at(P, t)[0], t)) / unit_hz(f, t)
                   for t in np.arange(t_s, T_MAX + 0.5, 1.0))
        if need <= UNITS - SPARE_UNITS:
            return float(t_s), band, f / 16, float(need)
    raise RuntimeError("no start on V_lo from which the bank follows the ramp to 125 C")


def ramp_plan():
    """Every ramp run: (kind, from C, to C, reference Hz, override (band, fine) or None)."""
    plan = []
    for t_from, t_to in ((T_MIN, T_MAX), (T_MAX, T_MIN)):
        least, largest = residual_refs(t_from)
        for kind, (_, f_ref, _) in (("least residual", least), ("largest residual", largest)):
            plan.append((kind, t_from, t_to, f_ref, None))
    # each class's edges, a die locked there drifting across the whole range: from the lowest
    # temperature to 125 C, from the highest to -40 C (the range's ends are the runs above)
    for cls, t_lo, t_hi in class_spans(P):
        name = ("cold", "mid", "hot")[cls]
        if t_lo > T_MIN:
            plan.append((f"{name} lowest", t_lo, T_MAX, least_room_ref(t_lo, True), None))
        if t_hi < T_MAX:
            plan.append((f"{name} highest", t_hi, T_MIN, least_room_ref(t_hi, False), None))
    t_s, band, f_ref, _ = threshold_start()
    plan.append(("on V_lo by override", t_s, T_MAX, f_ref, (band, UNITS)))
    return plan


async def ramp_once(dut, t_from, t_to, f_ref, seed, override=None):
    cl = Closed(dut, P, f_ref, t_from, seed=seed)
    await cl.start()
    if override is not None:
        await cl.write(CB_OVR, override[0])
        await cl.write(FINE_OVR, override[1])
        await cl.write(CTRL, 0x19)          # run, track, override
    if not await cl.wait_state("LOCKED", 400e-6):
        return dict(lost=1, slips=0, pe=math.nan, fail=f"no lock at {t_from} C")
    t_lock = cl.now_s()
    start = dict(band=cl.ctl["cb"], fine=cl.ctl["units"], vtune=float(cl.out.vtune_v))
    heating = t_to > t_from
    least = [math.inf, 0.0, None]           # room, f, (T, vtune, units)

    def look():
        c, v, t = cl.ctl, float(cl.out.vtune_v), cl.loop.temp_c
        r = room_hz(c["cb"], c["units"], v, t, heating)
        if r < least[0]:
            least[:] = [r, f_table(P, c["cb"], c["units"], v, t), (t, v, c["units"])]

    await cl.run(SETTLE_S)
    look()
    peak = [0.0]

    def hook(t1, pe):
        pe = pe[np.isfinite(pe)]
        if pe.size:
            peak[0] = max(peak[0], float(np.max(np.abs(pe))))

    cl.pe_hook = hook
    cl.trace.clear()
    dt = 1e-6
    n = int(round(abs(t_to - t_from) / RAMP_C_PER_S / dt))
    for i in range(1, n + 1):
        cl.loop.temp_c = t_from + (t_to - t_from) * i / n
        await cl.run(dt)
        look()
    steps = [(t, o, nn) for t, k, o, nn in cl.events if k == "units" and t >= t_lock]
    lost = int(cl.ctl["state_name"] != "LOCKED")
    room, f_room, (t_room, v_room, u_room) = least
    return dict(lost=lost, slips=sum(r[3] for r in cl.trace), pe=peak[0], steps=len(steps),
                fine_end=cl.ctl["units"], exhausted=cl.ctl["fine_exhausted"], band_end=cl.ctl["cb"],
                start=start, room_hz=room, room_f_hz=f_room, room_at=dict(t=t_room, vtune=v_room, fine=u_room),
                room_3g9_hz=room * (3.9e9 / f_room) ** 3, room_4g1_hz=room * (4.1e9 / f_room) ** 3)


@cocotb.test()
async def ramp_run(dut):
    rows = []
    plan = ramp_plan()
    k, n = share()
    mine = [(i, entry) for i, entry in enumerate(plan) if i % n == k]
    for i, (kind, t_from, t_to, f_ref, override) in mine:
        r = await ramp_once(dut, t_from, t_to, f_ref, seed=i + 1, override=override)
        r.update(index=i, kind=kind, f_ref_hz=f_ref, t_from=t_from, t_to=t_to, override=override)
        rows.append(r)
        dut._log.info(f"ramp {r}")
    record(dict(run="ramp", rows=rows, planned=len(mine), plan_total=len(plan)))


@cocotb.test()
async def wake_run(dut):
    rows = []
    phases = 32
    for base_c, delta in ((-30.0, -10.0), (-30.0, 10.0), (27.0, -10.0), (27.0, 10.0),
                          (115.0, -10.0), (115.0, 10.0)):
        cl = Closed(dut, P, 250e6, base_c, seed=7)
        await cl.start()
        if not await cl.wait_state("LOCKED", 400e-6):
            rows.append(dict(base=base_c, delta=delta, fail="no lock"))
            continue
        await cl.run(SETTLE_S)
        await cl.write(CTRL, 0x0B)
        await cl.run(1e-6)
        # the die moves while the loop sleeps 500 us
        cl.loop.temp_c = base_c + delta
        await cl.run(500e-6, chunk_cyc=1 << 20)
        asleep = copy.deepcopy(cl.loop)
        for i in range(phases):
            phase = (i + 0.5) / phases
            loop = copy.deepcopy(asleep)
            restart = loop._restart

            def fixed(loop=loop, restart=restart, phase=phase):
                restart()
                loop.fr = phase

            loop._restart = fixed
            cl.loop = loop
            peak = [0.0]
            t_w = [None]

            def hook(t1, pe, peak=peak, t_w=t_w):
                if t_w[0] is None:
                    return
                k = np.arange(pe.size)
                t = t1 + k / cl.loop.f_ref_hz - t_w[0]
                sel = (t >= 1e-6) & (t <= 2e-6) & np.isfinite(pe)
                if sel.any():
                    peak[0] = max(peak[0], float(np.max(np.abs(pe[sel]))))

            cl.pe_hook = hook
            await cl.write(CTRL, 0x09)
            await cl.run(1e-6, until=lambda s: s.ctl["en"] == 1)
            t_w[0] = cl.first_event("en", 1, cl.now_s() - 1e-6)
            ok = await cl.wait_state("LOCKED", 60e-6)
            rows.append(dict(base=base_c, delta=delta, phase=phase, pe=peak[0], relocked=int(ok)))
            cl.pe_hook = None
            await cl.write(CTRL, 0x0B)
            await cl.run(2e-6, until=lambda s: s.ctl["state_name"] == "STANDBY" and not s.ctl["en"])
    record(dict(run="wake", rows=rows))
