"""Model rows that need the logic: the temperature ramp and the wake, each closed around it."""

import copy
import json
import math
import os

import cocotb
import numpy as np

from closed import CTRL, Closed, search_code, f_table
from model.params import load

P = load(os.environ["LOGIC_PARAMS"])
RESULTS = os.environ["LOGIC_RESULTS"]
F_LO, F_HI = 243.75e6, 256.25e6
RAMP_C_PER_S = 20e3
SETTLE_S = 20e-6


def record(row):
    with open(RESULTS, "a") as f:
        f.write(json.dumps(row) + "\n")


def residual_refs(temp_c):
    """References in the range whose band ends the search with the least and the largest
    residual (f at the preset above 16 f_ref) at temp_c."""
    best = []
    for f_ref in np.linspace(F_LO, F_HI, 801):
        code, tap, fine = search_code(P, 16 * f_ref, temp_c)
        best.append((f_table(P, code, fine, tap, temp_c) - 16 * f_ref, float(f_ref), code))
    best.sort()
    return best[0], best[-1]


async def ramp_once(dut, t_from, t_to, f_ref, seed):
    cl = Closed(dut, P, f_ref, t_from, seed=seed)
    await cl.start()
    if not await cl.wait_state("LOCKED", 400e-6):
        return dict(lost=1, slips=0, pe=math.nan, note=f"no lock at {t_from} C")
    await cl.run(SETTLE_S)
    peak = [0.0]
    slips = [0]

    def hook(t1, pe):
        pe = pe[np.isfinite(pe)]
        if pe.size:
            peak[0] = max(peak[0], float(np.max(np.abs(pe))))

    cl.pe_hook = hook
    cl.trace.clear()
    steps0 = len(cl.events)
    dt = 1e-6
    n = int(round(abs(t_to - t_from) / RAMP_C_PER_S / dt))
    for i in range(1, n + 1):
        cl.loop.temp_c = t_from + (t_to - t_from) * i / n
        await cl.run(dt)
        slips[0] += cl.out.slips if cl.out is not None else 0
    units = [(t, o, nn) for t, k, o, nn in cl.events[steps0:] if k == "units"]
    lost = int(cl.ctl["state_name"] != "LOCKED")
    return dict(lost=lost, slips=sum(r[3] for r in cl.trace), pe=peak[0], units=len(units),
                fine_end=cl.ctl["units"], exhausted=cl.ctl["fine_exhausted"], band=cl.ctl["cb"])


@cocotb.test()
async def ramp_run(dut):
    rows = []
    for t_from, t_to in ((-40.0, 125.0), (125.0, -40.0)):
        least, largest = residual_refs(t_from)
        for kind, (res, f_ref, code) in (("least", least), ("largest", largest)):
            r = await ramp_once(dut, t_from, t_to, f_ref, seed=len(rows) + 1)
            r.update(kind=kind, residual_hz=res, f_ref_hz=f_ref, t_from=t_from, t_to=t_to)
            rows.append(r)
            dut._log.info(f"ramp {r}")
    record(dict(run="ramp", rows=rows))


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
