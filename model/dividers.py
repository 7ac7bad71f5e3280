"""Dividers: the helper's /16 and the counter clock

fdiv rises fdiv_delay after every 16th VCO zero crossing (CML /2, then the TSPC /8); clk_cnt =
fdiv/4 = VCO/64. div_rstn is retimed by a kit flip-flop on refd, whose output (rstn) holds the /8
and the pfd: a release takes effect at a refd edge, rstn rises div8_rstn later, and the /8 starts
on the first clk2g edge after it, so the first fdiv edge falls in a window of one /8 input cycle
(two VCO cycles, on the /2's own phase) around refd + div8_release (netlist/haglo.sp,
netlist/tspc_div8.sp, netlist/pfd.sp).
"""

import math

VCO_PER_FDIV = 16
FDIV_PER_CNT = 4


def first_cycle_after_release(theta_release, f_hz, release_s, fdiv_delay_s, parity):
    """The VCO cycle whose crossing makes the first fdiv edge after a release at phase
    theta_release (cycles): the first cycle of the /2's parity whose divided edge comes no
    earlier than one VCO period before refd + div8_release."""
    c = math.ceil(theta_release + (release_s - fdiv_delay_s) * f_hz - 1.0)
    if (c - parity) % 2:
        c += 1
    return c


def release_centre_s(release_s, rstn_s, first_s, f_hz):
    """The middle of the window of the first fdiv edge after a release, from one measured release:
    the window is two VCO periods long, starts no earlier than rstn plus the first edge's own delay
    from its clk2g edge, and holds the measured edge; the middle of the centres both allow."""
    period = 1.0 / f_hz
    low = max(release_s - period, rstn_s + first_s + period)
    return 0.5 * (low + release_s + period)


def crossing_time_s(cycle, theta_start, t_start_s, f_hz):
    """Time of the VCO's crossing of cycle, at the period's mean frequency."""
    return t_start_s + (cycle - theta_start) / f_hz


def refd_offset_s(refd_delay_s, sample_delay_s, period_s):
    """Where in a period between sampling edges the refd edge falls."""
    return (refd_delay_s - sample_delay_s) % period_s
