#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_bias.py  sizing of the constant-gm bias reference
# ----------------------------------------------------------------------
from gmid import Table, width_um

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------
CURRENT   = 10e-6    # A, each branch and each output, tt
L_CORE    = 1.0      # um, mirrors and reference pair
GMID_N    = 12.0     # 1/V, NMOS diode
GMID_P    = 10.0     # 1/V, PMOS mirror
RATIO     = 4        # width ratio of the degenerated NMOS
VDS       = 0.3      # V, table column for the diodes
SHEET     = 260.0    # ohm/square, rppd at tt
R_WIDTH   = 1.0      # um
OUTPUTS   = ("ib_mcml", "ib_ring", "ib_conv", "ib_pump")


def vgs_at_current(table, l_um, vds, id_per_um):
    rows = table.curve(l_um, vds)
    for r1, r2 in zip(rows, rows[1:]):
        if r1["id_a"] <= id_per_um <= r2["id_a"]:
            t = (id_per_um - r1["id_a"]) / (r2["id_a"] - r1["id_a"])
            return r1["vgs"] + t * (r2["vgs"] - r1["vgs"])
    raise ValueError("current outside the table")


def main():
    nmos = Table("nmos", "tt")
    pmos = Table("pmos", "tt")

    # reference pair
    w_n1 = round(width_um(nmos, L_CORE, VDS, GMID_N, CURRENT), 2)
    w_n2 = round(RATIO * w_n1, 2)
    vgs1 = vgs_at_current(nmos, L_CORE, VDS, CURRENT / w_n1)
    vgs2 = vgs_at_current(nmos, L_CORE, VDS, CURRENT / w_n2)

    # degeneration resistor, body effect of the wide device ignored
    r_ohm = (vgs1 - vgs2) / CURRENT
    r_len = round(r_ohm / SHEET * R_WIDTH, 1)

    # PMOS mirror and outputs
    w_p = round(width_um(pmos, L_CORE, VDS, GMID_P, CURRENT), 2)
    vsg = pmos.at_gm_id(L_CORE, VDS, GMID_P)["vgs"]

    print(f"nmos diode      w = {w_n1:6.2f} um  l = {L_CORE} um  vgs = {vgs1:.3f} V")
    print(f"nmos degenerate w = {w_n2:6.2f} um  l = {L_CORE} um  ng = {RATIO}  vgs = {vgs2:.3f} V")
    print(f"rppd            r = {r_ohm / 1e3:6.2f} kohm  w = {R_WIDTH} um  l = {r_len} um")
    print(f"pmos mirror     w = {w_p:6.2f} um  l = {L_CORE} um  vsg = {vsg:.3f} V, {len(OUTPUTS)} outputs")

    # low-voltage cascodes: the gate diodes run at a higher density than the
    # cascodes, so each mirror device keeps 0.15 to 0.3 V across it
    print(f"pmos cascode    w = {w_p:6.2f} um  l = 0.5 um  core and all four outputs")
    print(f"nmos cascode    w = {w_n1:6.2f} um  l = 0.5 um  on xmn1, four times as wide on xmn2")
    print("pcascode gate   w =   1.00 um  l = 1.0 um  diode fed by a core copy")
    print("ncascode gate   w =   1.00 um  l = 2.0 um  diode fed by a core copy")

    # gate lines held to their rails against supply edges
    side = (1e-12 / 1.5e-15) ** 0.5
    print(f"gate holding    4 x cap_cmim {side:.1f} x {side:.1f} um  (1 pF each)")

    # start-up: sink a core copy, weak pull-up well below it
    print(f"start-up sense  w = {w_n1:6.2f} um  l = {L_CORE} um  (copy of the nmos diode)")
    print("start-up pull   w =   0.50 um  l = 0.5 um")
    print("start-up load   w =   0.15 um  l = 20.0 um  (gate at vss, about 1 uA)")

    # current at each corner's tables for the same sizes and R
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        table = Table("nmos", corner)
        low, high = 1e-7, 1e-4
        for _ in range(60):
            mid = (low * high) ** 0.5
            drop = vgs_at_current(table, L_CORE, VDS, mid / w_n1) - vgs_at_current(table, L_CORE, VDS, mid / w_n2)
            low, high = (mid, high) if drop > mid * r_ohm else (low, mid)
        print(f"estimate {corner:8s} {mid * 1e6:5.1f} uA (resistor at its tt value)")


if __name__ == "__main__":
    main()
