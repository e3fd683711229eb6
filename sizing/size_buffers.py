#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_buffers.py  sizing of mcml2cmos and the qrate flip-flops
# ----------------------------------------------------------------------
from gmid import Table, CORNERS

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------
UNIT_TAIL  = 0.2e-3   # A, unit MCML tail from vbn (w=10u l=0.3u ng=2)
TAILS      = 4        # unit tails in the buffer
GMID_PAIR  = 8.3      # 1/V, input pair at the crossing
GMID_LOAD  = 6.3      # 1/V, mirror at the crossing, short and fast
L_MIN      = 0.13     # um
LOAD       = 50e-15   # F, buffer output load
CGATE      = 1.04e-15 # F/um, switching gate capacitance with overlap at L = 0.13 um
OUT_GATE   = 17.0     # um, output inverter gate the amp node slews in about 60 ps
OUT_P_N    = 2.4      # output inverter width ratio, duty nearest 50 % over the corners


def round_um(value):
    return round(value, 2)


def main():
    tail = TAILS * UNIT_TAIL
    nmos = Table("nmos", "tt")
    pmos = Table("pmos", "tt")

    # input pair and mirror: half the tail each at the crossing
    w_pair = round(tail / 2 / nmos.at_gm_id(L_MIN, 0.3, GMID_PAIR)["id_a"])
    w_mirror = round(tail / 2 / pmos.at_gm_id(L_MIN, 0.3, GMID_LOAD)["id_a"])

    # output inverter, driven straight from the amplifier
    w_n = round(OUT_GATE / (1 + OUT_P_N))
    w_p = round(OUT_P_N * w_n)
    amp_node = OUT_GATE * CGATE + 10e-15

    print(f"tail            {TAILS} unit tails, {tail * 1e3:.2f} mA, w = {TAILS * 10} um l = 0.3 um")
    print(f"input pair      w = {w_pair:6.2f} um  l = {L_MIN} um  (gm/ID {GMID_PAIR} at tt)")
    print(f"mirror          w = {w_mirror:6.2f} um  l = {L_MIN} um  (gm/ID {GMID_LOAD} at tt)")
    print(f"output inverter wn = {w_n:5.2f} um  wp = {w_p:5.2f} um, "
          f"amp node {amp_node * 1e15:.0f} fF slewed at {tail / amp_node * 1e-12 * 1e3:.0f} mV/ps, "
          f"load {LOAD * 1e15:.0f} fF")

    # headroom at the crossing: input common mode less the pair's vgs
    for corner, vdd in zip(CORNERS, (1.2, 1.08, 1.08, 1.32)):
        vgs = Table("nmos", corner).at_gm_id(L_MIN, 0.3, GMID_PAIR)["vgs"]
        print(f"tail node {corner:8s} {vdd * 7 / 8 - vgs:.3f} V")

    # qrate transmission-gate flip-flops
    # A 0.4/0.8 um gate and inverter pair charges the next node (about
    # 3 fF) well inside a quarter of the 1 ns period at ss_hot.
    hot_n = Table("nmos", "ss_hot").at_vgs(L_MIN, 0.6, 1.08)["id_a"]
    node = 3e-15
    w_tg = 0.4
    slew_ps = node * 1.08 / 2 / (hot_n * w_tg) * 1e12
    print(f"flop gate       wn = {w_tg} um  wp = {2 * w_tg} um, half swing in {slew_ps:.0f} ps at ss_hot")
    print("flop keeper     wn = 0.3 um  wp = 0.3 um")
    print("local clock     wn = 0.6 um  wp = 1.2 um")
    print("output driver   wn = 2.0 um  wp = 4.0 um  (10 fF load)")


if __name__ == "__main__":
    main()
