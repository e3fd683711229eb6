#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_ring.py  ring, converter, ring bias and loop filter sizing
# ----------------------------------------------------------------------
import math

from gmid import CORNERS, Table, vgs_at, width_um

# ----------------------------------------------------------------------
# Targets and kit constants
# ----------------------------------------------------------------------
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
TEMP = {"tt": 27, "ss_hot": 105, "ss_cold": -40, "ff_cold": -40}
RES_SPREAD = {"tt": 1.0, "ss_hot": 1.1, "ss_cold": 1.1, "ff_cold": 0.9}

RPPD_SQUARE = 260.0        # ohm per square, tt
RPPD_TC1 = 170e-6          # 1/K
CMIM_AREA = 1.5e-15        # F per um^2

I_BIAS = 10e-6             # each ib_* from the bias cell
R_DEG = 2.7e3              # converter degeneration
R_CASCODE = 2.0e3          # Rc; at 1 kohm the mirror devices ran at 70 mV
W_CONV, L_CONV = 20.0, 0.3
W_PMOS = 20.0              # unit converter PMOS, checked below
I_FLOOR = I_BIAS
I_LOCK = 50e-6             # Iconv with the ring at 1 GHz, tt
V_SWING = 0.4              # ring swing below vdd
I_LOAD_SS = 80e-6          # fmax of 1.15 GHz plus 15 %, ss_cold
VPL_MIN = 0.15             # lowest load gate the amplifier drives
I_CONV_TOP = 120e-6        # Iconv near the window top, ss_hot
C_TIMING = 15e-15          # timing capacitor per ring output

R1 = 1.2e3
K_PUMP = 5
C2_WIRING = 130e-15        # converter gate, pump switches and dummy buffer on vctrl
D_TARGET = (2.0, 3.0)      # proportional step window, %
UI = 1e-9


def rppd_length(ohm, width_um):
    return ohm * width_um / RPPD_SQUARE


def cmim_side(farad):
    return math.sqrt(farad / CMIM_AREA)


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def res_factor(corner):
    return RES_SPREAD[corner] * (1 + RPPD_TC1 * (TEMP[corner] - 27))


# ----------------------------------------------------------------------
# Ring cell
# ----------------------------------------------------------------------
ntt = Table("nmos", "tt")
w_tail = round(width_um(ntt, 0.5, 0.3, 10, I_LOCK), 2)
w_pair = round_up(width_um(ntt, 0.13, 0.3, 16, I_LOCK / 2), 0.5)

# The tail cascode sits near weak inversion, so its Vgs stays low and the
# tail keeps about 0.15 V of drain voltage under it.
w_cascode = round_up(width_um(ntt, 0.3, 0.3, 14, I_LOCK), 2)

pss = Table("pmos", "ss_cold")
vsg_load = VDD["ss_cold"] - VPL_MIN
id_03 = pss.at_vgs(0.13, 0.3, vsg_load)["id_a"]
id_06 = pss.at_vgs(0.13, 0.6, vsg_load)["id_a"]
id_swing = id_03 + (id_06 - id_03) * (V_SWING - 0.3) / 0.3
w_load = round(I_LOAD_SS / id_swing * 2) / 2

side_timing = round(cmim_side(C_TIMING), 1)

print("ring cell")
print(f"  tail unit    W = {w_tail:5.2f} um  L = 0.5 um   gm/ID 10 at {I_LOCK * 1e6:.0f} uA, tt")
print(f"  input pair   W = {w_pair:5.2f} um  L = 0.13 um  gm/ID 16 at {I_LOCK * 5e5:.0f} uA, tt")
print(f"  load         W = {w_load:5.2f} um  L = 0.13 um  {I_LOAD_SS * 1e6:.0f} uA at {V_SWING} V drop, vpl {VPL_MIN} V, ss_cold")
print(f"  timing cap   {side_timing:.1f} x {side_timing:.1f} um  ({C_TIMING * 1e15:.0f} fF)")
print(f"  tail cascode W = {w_cascode:5.2f} um  L = 0.3 um   gate vcn, about 0.1 V across at the top of the window, ss_cold")
print("  tail headroom at the crossing (vdd - swing/2 - Vgs of the pair at Iconv/2)")
for corner in CORNERS:
    table = Table("nmos", corner)
    vgs = vgs_at(table, 0.13, 0.3, I_LOCK / 2 / w_pair)
    tail = VDD[corner] - V_SWING / 2 - vgs
    print(f"    {corner:8s} Vgs = {vgs:.3f} V  tail = {tail:.3f} V  (0.15 V or more)")

# ----------------------------------------------------------------------
# Ring bias
# ----------------------------------------------------------------------
r_swing = V_SWING / I_BIAS
c_loads = 9 * Table("pmos", "tt").at_vgs(0.13, 0.3, 0.8)["cgg_f"] * w_load
c_ff = 0.7e-12   # 0.5 pF left 57 degrees of ring bias margin at ff_cold and 0.3 V
c_vtn = 2e-12    # vtn pole near 4 ns, so a supply edge on the mirror drains stays small
c_vcn = 0.5e-12
c_swing = 0.25e-12

# Rf carries half of the converter NMOS current, and its drop must follow
# the load gate slope dvpl/dIconv near lock. 6.1 kohm gave 125 % of the
# settled step at once (vco bench pulse_response_pct, tt and ss_hot).
R_FF = 4.9e3
print("ring bias")
print(f"  swing resistor  {r_swing / 1e3:.0f} kohm  rppd w = 0.5 um  l = {rppd_length(r_swing, 0.5):.1f} um")
print(f"  swing cascode   W = 8.00 um  L = 0.3 um  (gate vcn, xmr keeps 0.14 V at the window bottom)")
print(f"  Ccs             {cmim_side(c_swing):.1f} x {cmim_side(c_swing):.1f} um  ({c_swing * 1e15:.0f} fF, vref to vdd)")
# The copy runs at 2.5 times the converter's current density, which keeps
# its drain load on vff small; Rf times that load sets how far vff lags vdd
# on a supply edge.
print(f"  fast-path copy  W = {W_CONV / 5:.2f} um  L = {L_CONV} um  (half the converter current, from vctrl)")
print(f"  fast-path R_deg {2 * R_DEG / 1e3:.1f} kohm  rppd w = 1 um  l = {rppd_length(2 * R_DEG, 1):.1f} um")
print(f"  Rf              {R_FF / 1e3:.1f} kohm  rppd w = 1 um  l = {rppd_length(R_FF, 1):.1f} um")
print(f"  Cff             {cmim_side(c_ff):.1f} x {cmim_side(c_ff):.1f} um  ({c_ff * 1e15:.0f} fF)")
print(f"  amplifier mirrors W = 2.00 um  L = 1 um  (vdd moves the drains of xma6 and xma8 only)")
print(f"  Cvt             {cmim_side(c_vtn):.1f} x {cmim_side(c_vtn):.1f} um  ({c_vtn * 1e15:.0f} fF, vtn to vss)")
print(f"  vcn copy        W = {W_PMOS / 4:.2f} um  L = 0.3 um  (Iconv/4)")
print(f"  vcn diode       W = 1.00 um  L = 2 um  (tail drain near 0.15 V at the lock point)")
print(f"  Ccn             {cmim_side(c_vcn):.1f} x {cmim_side(c_vcn):.1f} um  ({c_vcn * 1e15:.0f} fF)")
print(f"  fast-path share Cff / (Cff + load gates) = {c_ff / (c_ff + c_loads):.2f}")

# ----------------------------------------------------------------------
# Converter
# ----------------------------------------------------------------------

phot = Table("pmos", "ss_hot")
w_pmos = round_up(I_CONV_TOP / phot.at_vgs(0.3, 0.6, 0.6)["id_a"], 4)


def iconv(corner, vctrl):
    table = Table("nmos", corner)
    r_deg = R_DEG * res_factor(corner)
    low, high = 0.0, 400e-6
    for _ in range(50):
        i = (low + high) / 2
        vgs = vgs_at(table, L_CONV, 0.3, max(i, 1e-12) / W_CONV)
        if vgs + i * r_deg < vctrl:
            low = i
        else:
            high = i
    return I_FLOOR + (low + high) / 2


print("converter")
print(f"  R_deg        {R_DEG / 1e3:.1f} kohm  rppd w = 1 um  l = {rppd_length(R_DEG, 1):.1f} um")
print(f"  converter    W = {W_CONV:.2f} um  L = {L_CONV} um")
print(f"  unit PMOS    W = {w_pmos:.2f} um  L = 0.3 um   Vsg 0.6 V at {I_CONV_TOP * 1e6:.0f} uA, ss_hot")
print(f"  PMOS cascode W = {w_pmos:.2f} um  L = 0.3 um   own well")
print(f"  Rc           {R_CASCODE / 1e3:.1f} kohm  rppd w = 1 um  l = {rppd_length(R_CASCODE, 1):.1f} um")
print(f"  NMOS cascode W = {W_CONV:.2f} um  L = 0.13 um  gate on the stacked floor diode")
print(f"  stacked diode W = 4.00 um  L = 0.5 um")
print(f"  tail reference W = {w_tail:5.2f} um  L = 0.5 um, cascode at vcr")
print("  Iconv over the window (table model, floor 10 uA)")
for corner in CORNERS:
    low, high = iconv(corner, 0.3), iconv(corner, VDD[corner] - 0.3)
    print(f"    {corner:8s} {low * 1e6:6.1f} uA at 0.3 V   {high * 1e6:6.1f} uA at vdd - 0.3 V")

# ----------------------------------------------------------------------
# Loop numbers
# ----------------------------------------------------------------------
# Ring frequency (GHz) and Iconv (uA) against vctrl, from the vco testbench
# netlist run open loop at each corner near its lock point.
RING = {
    "tt":      [(0.45, 0.962, 52.3), (0.50, 1.096, 63.5)],
    "ss_hot":  [(0.55, 0.956, 66.7), (0.60, 1.049, 76.6)],
    "ss_cold": [(0.60, 0.982, 54.0), (0.65, 1.120, 65.0)],
    "ff_cold": [(0.35, 0.863, 35.2), (0.40, 1.054, 47.3)],
}
F_LOCK = 0.998

# The table above predates the cascoded converter, so d and the lock
# points printed here are estimates. The loop bench prints the d_pct and
# vctrl_lock_v measured at each corner.
#
# C1 holds the integral step near d/240. At d/60 the whole loop at tt
# overshot by 0.35 UI after a half-UI start, because the integral path
# built up more frequency during acquisition than the proportional path
# can slew against.
c1 = 125e-12
c1_units = 5
c2 = 0.03e-12
print("loop filter")
print(f"  R1           {R1 / 1e3:.1f} kohm  rppd w = 2 um  l = {rppd_length(R1, 2):.1f} um")
print(f"  C1           {c1_units} x {cmim_side(c1 / c1_units):.0f} x {cmim_side(c1 / c1_units):.0f} um  ({c1 * 1e12:.0f} pF)")
print(f"  C2           {cmim_side(c2):.1f} x {cmim_side(c2):.1f} um  ({c2 * 1e12:.2f} pF)")
print(f"  pump ratio   k = {K_PUMP}")
print("  corner   vlock  KVCO/f   Iconv    Ip      d      integral  R1*C2")
for corner in CORNERS:
    (v0, f0, i0), (v1, f1, i1) = RING[corner]
    vlock = v0 + (v1 - v0) * (F_LOCK - f0) / (f1 - f0)
    kvco_rel = (f1 - f0) / (v1 - v0) / F_LOCK
    i_lock = (i0 + (i1 - i0) * (vlock - v0) / (v1 - v0)) * 1e-6
    ip = i_lock / K_PUMP
    r1 = R1 * res_factor(corner)
    cap = {"tt": 1.0, "ss_hot": 1.1, "ss_cold": 1.1, "ff_cold": 0.9}[corner]
    d = kvco_rel * ip * r1 * 100
    integral = d * 0.5 * UI / (r1 * c1 * cap)
    r1c2 = r1 * (c2 * cap + C2_WIRING) / UI
    flag = "" if D_TARGET[0] <= d <= D_TARGET[1] else f"  outside {D_TARGET[0]} to {D_TARGET[1]} %"
    print(f"  {corner:8s} {vlock:.3f}  {kvco_rel:.2f}/V  {i_lock * 1e6:5.1f} uA "
          f"{ip * 1e6:4.2f} uA  {d:.2f} %  d/{d / integral:.0f}     {r1c2:.2f} UI{flag}")
