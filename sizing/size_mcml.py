#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_mcml.py  sizes of the MCML gates, their bias and the detector
# ----------------------------------------------------------------------
"""Print the device sizes of mcml_bias, mcml_buf, mcml_latch, mcml_xor,
mcml_and and the detector's clock buffer, with their operating points at
the four corners. The subcircuits carry the rounded values printed here.
"""

import math

from gmid import CORNERS, Table

# corner supply, temperature and rppd sheet resistance
SUPPLY = {"tt": 1.20, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
TEMP = {"tt": 27, "ss_hot": 105, "ss_cold": -40, "ff_cold": -40}
RSH = {"tt": 260.0, "ss_hot": 286.0, "ss_cold": 286.0, "ff_cold": 234.0}

# rppd model constants
RPPD_TC1 = 170e-6
RPPD_DW_UM = 0.006
RPPD_RZ_OHM_UM = 35.0

I_UNIT = 0.2e-3
SWING_TT = SUPPLY["tt"] / 4
L_PAIR = 0.13
L_TAIL = 0.3


def rppd_ohm(w_um, l_um, corner):
    """Body plus both contact heads, with the body's temperature slope."""
    body = RSH[corner] * l_um / (w_um + RPPD_DW_UM) * (1 + RPPD_TC1 * (TEMP[corner] - 27))
    return body + 2 * RPPD_RZ_OHM_UM / w_um


def rnd(x, step):
    return round(round(x / step) * step, 4)


def current_density(table, l_um, vds, gm_id):
    return table.at_gm_id(l_um, vds, gm_id)["id_a"]


def gm_id_at(table, l_um, vds, density):
    """gm/ID of a device at a given current per micron, from the table."""
    rows = [r for r in table.curve(l_um, vds) if r["id_a"] > 1e-9]
    for r1, r2 in zip(rows, rows[1:]):
        if r1["id_a"] <= density <= r2["id_a"]:
            t = (density - r1["id_a"]) / (r2["id_a"] - r1["id_a"])
            g1, g2 = r1["gm_s"] / r1["id_a"], r2["gm_s"] / r2["id_a"]
            return g1 + t * (g2 - g1), r1["vgs"] + t * (r2["vgs"] - r1["vgs"])
    raise ValueError("density outside the table")


def main():
    nmos = {c: Table("nmos", c) for c in CORNERS}
    pmos = {c: Table("pmos", c) for c in CORNERS}

    # ------------------------------------------------------------------
    # Unit load
    # ------------------------------------------------------------------
    r_target = SWING_TT / I_UNIT
    w_load = 1.0
    l_load = (r_target - 2 * RPPD_RZ_OHM_UM / w_load) * (w_load + RPPD_DW_UM) / RSH["tt"]
    l_load = rnd(l_load, 0.1)
    print("unit load R_L      rppd w=%.2fu l=%.2fu" % (w_load, l_load))
    current = {}
    for c in CORNERS:
        r = rppd_ohm(w_load, l_load, c)
        current[c] = SUPPLY[c] / 4 / r
        print("  %-8s R_L %6.0f ohm  tail current for vdd/4 %5.1f uA" % (c, r, current[c] * 1e6))

    # ------------------------------------------------------------------
    # Unit tail
    # ------------------------------------------------------------------
    # gm/ID 10 at ss_cold keeps its saturation voltage near 0.15 V
    w_tail = current["ss_cold"] / current_density(nmos["ss_cold"], L_TAIL, 0.3, 10)
    # two fingers of whole microns
    w_tail = rnd(w_tail, 2.0)
    print("unit tail          sg13_lv_nmos w=%.2fu l=%.2fu ng=2" % (w_tail, L_TAIL))
    for c in CORNERS:
        g, vgs = gm_id_at(nmos[c], L_TAIL, 0.3, current[c] / w_tail)
        print("  %-8s gm/ID %4.1f  vbn %.3f V" % (c, g, vgs))

    # ------------------------------------------------------------------
    # Switching pairs
    # ------------------------------------------------------------------
    # pair and sense devices: gm/ID 9.5 at tt steers the tail fully
    w_pair = rnd(I_UNIT / current_density(nmos["tt"], L_PAIR, 0.3, 9.5), 2.0)
    # hold pair: regeneration gain gm x R_L = (gm/ID) x swing / 2 of 1.5
    # at ss_hot, where the swing is smallest and the devices weakest
    gm_id_hold = 2 * 1.5 / (SUPPLY["ss_hot"] / 4)
    w_hold = rnd(current["ss_hot"] / current_density(nmos["ss_hot"], L_PAIR, 0.3, gm_id_hold), 2.0)
    # lower (clock) pair: gm/ID 10 at tt
    w_clock = rnd(I_UNIT / current_density(nmos["tt"], L_PAIR, 0.3, 10), 2.0)
    print("pair, sense        sg13_lv_nmos w=%.2fu l=%.2fu ng=2" % (w_pair, L_PAIR))
    print("lower pair         sg13_lv_nmos w=%.2fu l=%.2fu ng=2" % (w_clock, L_PAIR))
    for c in CORNERS:
        gp, _ = gm_id_at(nmos[c], L_PAIR, 0.3, current[c] / w_pair)
        gh, _ = gm_id_at(nmos[c], L_PAIR, 0.3, current[c] / w_hold)
        swing = SUPPLY[c] / 4
        print("  %-8s pair gm/ID %4.1f  hold gm/ID %4.1f  regeneration gain %.2f"
              % (c, gp, gh, gh * swing / 2))

    # latch: 1.5 unit currents into R_L/1.5, every device widened by the
    # same factor, so the swing stays vdd/4 and the first flip-flop's
    # master resolves in time at ss_hot
    latch = 1.5
    print("latch load R_L/1.5 rppd w=%.2fu l=%.2fu" % (latch * w_load, l_load))
    print("latch sense pair   sg13_lv_nmos w=%.2fu l=%.2fu ng=2" % (latch * w_pair, L_PAIR))
    print("latch hold pair    sg13_lv_nmos w=%.2fu l=%.2fu ng=2  (gm/ID %.1f at ss_hot)"
          % (latch * w_hold, L_PAIR, gm_id_hold))
    print("latch clock pair   sg13_lv_nmos w=%.2fu l=%.2fu ng=2" % (latch * w_clock, L_PAIR))
    print("latch tail         sg13_lv_nmos w=%.2fu l=%.2fu ng=2" % (latch * w_tail, L_TAIL))

    # symmetric gates: the exclusive-or at two unit currents into R_L/2,
    # for the wiring that its output carries to both AND gates, and the
    # and gate at one unit current into R_L
    w_xor_load = 2 * w_load
    print("xor half           upper w=%.2fu  lower w=%.2fu  tail w=%.2fu" % (w_pair, w_clock, w_tail))
    print("xor load R_L/2     rppd w=%.2fu l=%.2fu" % (w_xor_load, l_load))
    print("and half           upper w=%.2fu  lower w=%.2fu  tail w=%.2fu  loads R_L"
          % (w_pair / 2, w_clock / 2, w_tail / 2))
    for c in CORNERS:
        swing = 2 * current[c] * rppd_ohm(w_xor_load, l_load, c)
        print("  %-8s xor swing %.3f V (vdd/4 %.3f V)" % (c, swing, SUPPLY[c] / 4))

    # ------------------------------------------------------------------
    # Detector clock buffer
    # ------------------------------------------------------------------
    # N unit buffers share a load return of R_L / (3 N), which lowers the
    # clock by vdd/12 for the lower pairs of the flip-flops; vdd/8 left
    # the latch tails under 0.25 V at ss_cold. Three buffers were too slow
    # for the latches' clock pairs at 1.5 unit currents, so there are five.
    buffers = 5
    w_shift = w_load * 3 * buffers
    print("clock buffer       %d unit buffers, shift rppd w=%.2fu l=%.2fu" % (buffers, w_shift, l_load))
    for c in CORNERS:
        shift = buffers * current[c] * rppd_ohm(w_shift, l_load, c)
        print("  %-8s clock shift %.3f V (vdd/12 %.3f V)" % (c, shift, SUPPLY[c] / 12))

    # ------------------------------------------------------------------
    # Replica loop
    # ------------------------------------------------------------------
    # divider of the replica output by 3, 100 kohm segments
    l_sense = rnd(100e3 * (0.5 + RPPD_DW_UM) / RSH["tt"], 10.0)
    r_sense = rppd_ohm(0.5, l_sense, "tt")
    r_load = rppd_ohm(w_load, l_load, "tt")
    kappa = r_load / (3 * r_sense)
    # reference vdd/4/(1 + kappa): its current through R_L lowers the
    # replica output, so the reference is lowered by the same fraction
    ratio = 0.25 / (1 + kappa)
    l_ref = 40.0
    r_ref = rppd_ohm(0.5, l_ref, "tt")
    r_bottom = 3 * r_ref * ratio / (1 - ratio)
    l_bottom = rnd((r_bottom - 2 * RPPD_RZ_OHM_UM / 0.5) * (0.5 + RPPD_DW_UM) / RSH["tt"], 0.01)
    print("replica divider    3 x rppd w=0.50u l=%.0fu (%.0f kohm), kappa %.4f" % (l_sense, r_sense / 1e3, kappa))
    print("reference divider  3 x rppd w=0.50u l=%.0fu, bottom l=%.2fu" % (l_ref, l_bottom))

    # amplifier: 10 uA from ib, 20 uA tail
    i_bias = 10e-6
    w_nd = rnd(i_bias / current_density(nmos["tt"], 1.0, 0.3, 11), 1.0)
    w_pd = rnd(i_bias / current_density(pmos["tt"], 1.0, 0.3, 11), 2.0)
    w_in = rnd(i_bias / current_density(pmos["ss_cold"], 1.0, 0.3, 12.5), 2.0)
    # mirror load at the tail's current density, lengthened for gain,
    # so that its gate sits near vbn and the pair is balanced
    l_mirror = 0.42
    w_mirror = rnd(l_mirror * (i_bias / I_UNIT) * (w_tail / L_TAIL), 0.01)
    print("ib diode           sg13_lv_nmos w=%.2fu l=1u" % w_nd)
    print("PMOS diode, tail   sg13_lv_pmos w=%.2fu l=1u, tail w=%.2fu" % (w_pd, 2 * w_pd))
    print("amplifier pair     sg13_lv_pmos w=%.2fu l=1u ng=2" % w_in)
    print("mirror load        sg13_lv_nmos w=%.2fu l=%.2fu" % (w_mirror, l_mirror))

    # loop bandwidth with forty unit tails on vbn
    c_comp = 40e-6 * 40e-6 * 1.5e-3
    gm_in = 12.5 * i_bias
    cgg_tail = nmos["tt"].at_gm_id(L_TAIL, 0.3, 10)["cgg_f"] * w_tail
    c_vbn = c_comp + 41 * cgg_tail + 50e-15
    gm_tail = 10 * I_UNIT
    f_unity = gm_in * gm_tail * r_load / 3 / (2 * math.pi * c_vbn)
    print("compensation       cap_cmim w=40u l=40u, %.2f pF; vbn total %.2f pF; unity gain near %.1f MHz"
          % (c_comp * 1e12, c_vbn * 1e12, f_unity / 1e6))


if __name__ == "__main__":
    main()
