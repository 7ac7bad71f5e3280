"""Dividers: the helper's /16 and the counter clock

fdiv rises fdiv_delay after every 16th VCO zero crossing (CML /2, then the TSPC /8, whose reset is
retimed by a flip-flop on refd); clk_cnt = fdiv/4 = VCO/64. A release of div_rstn takes effect
at a refd edge, and the first fdiv edge comes div8_release later, within one /8 input cycle (two
VCO cycles, on the /2's own phase) (netlist/tspc_div8.sp, netlist/pfd.sp).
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


def crossing_time_s(cycle, theta_start, t_start_s, f_hz):
    """Time of the VCO's crossing of cycle, at the period's mean frequency."""
    return t_start_s + (cycle - theta_start) / f_hz


def refd_offset_s(refd_delay_s, sample_delay_s, period_s):
    """Where in a period between sampling edges the refd edge falls."""
    return (refd_delay_s - sample_delay_s) % period_s
