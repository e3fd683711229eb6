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
V_SWING = 0.43             # ring swing below vdd, tt
I_CONV_TOP = 120e-6        # Iconv near the window top, ss_hot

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
# A cell is built of slices, each with TAIL_SCALE times half the old unit
# tail and a cross-coupled tail of ALPHA times that. Ring cells have two slices. The
# last cell has three, because it also drives the clock buffer's input
# (about 17 fF a side against about 5 fF for the next cell's pair), and the
# replica half-cell in the ring bias is one slice. The input pair is not
# sliced.
ALPHA = 0.95
TAIL_SCALE = 1.2          # 1 GHz lower in the window, fmax 1.34 GHz at ss_hot
SLICES, SLICES_OUT = 2, 3
W_PAIR = 3.6               # 6 um slowed the ring by a quarter for the same swing
W_LOAD_SLICE = 1.33        # vpl near 0.12 V at the top of the window, ss_hot
L_RLIN_SLICE = 158.0       # linear load per slice, rppd w = 0.5 um
I_FLOOR_SS = 5.2e-6        # Iconv at 0.3 V, ss_cold (forced runs)
S_SS_COLD = 0.43           # swing reference, ss_cold

ntt = Table("nmos", "tt")
w_tail = round(width_um(ntt, 0.5, 0.3, 10, I_LOCK), 2)
w_slice_tail = round(TAIL_SCALE * w_tail / 2, 2)
w_cc_tail = round(ALPHA * w_slice_tail, 2)

# The tail cascode sits near weak inversion, so its Vgs stays low and the
# tail keeps about 0.15 V of drain voltage under it.
w_cascode = round_up(width_um(ntt, 0.3, 0.3, 14, I_LOCK), 2)
w_slice_cascode = TAIL_SCALE * w_cascode / 2
w_cc_cascode = ALPHA * w_slice_cascode
w_cc = ALPHA * W_PAIR / 2

# The linear load must carry less than the slice's whole current at the
# window bottom of ss_cold, or the replica loop rails and the swing falls
# short of the reference there.
r_lin_slice = L_RLIN_SLICE * RPPD_SQUARE / 0.5 * RES_SPREAD["ss_cold"]
lin_share = S_SS_COLD / r_lin_slice / ((1 + ALPHA) * TAIL_SCALE * I_FLOOR_SS / 2)

print("ring cell, per slice unless noted")
print(f"  main tail    W = {w_slice_tail:5.2f} um  L = 0.5 um   {TAIL_SCALE} Iconv/2")
print(f"  cross tail   W = {w_cc_tail:5.2f} um  L = 0.5 um   {ALPHA} of the main tail")
print(f"  tail cascode W = {w_slice_cascode:5.2f} um  L = 0.3 um   gate vcn")
print(f"  cross casc.  W = {w_cc_cascode:5.2f} um  L = 0.3 um   gate vcx, vcn while en is high")
print(f"  cross pair   W = {w_cc:5.2f} um  L = 0.13 um  {ALPHA} of half the input pair")
print(f"  input pair   W = {W_PAIR:5.2f} um  L = 0.13 um  whole cell, two fingers")
print(f"  triode load  W = {W_LOAD_SLICE:5.2f} um  L = 0.13 um")
print(f"  linear load  rppd w = 0.5 um  l = {L_RLIN_SLICE:.1f} um  {r_lin_slice / 1e3:.0f} kohm at ss_cold, "
      f"{lin_share * 100:.0f} % of the slice current at the window bottom (under 80 %)")
print(f"  slices       {SLICES} a cell, {SLICES_OUT} in the last cell, 1 in the replica")
print("  tail headroom at the crossing (vdd - 0.3 swing - Vgs of the last cell's pair at half its tail)")
for corner in CORNERS:
    table = Table("nmos", corner)
    vgs = vgs_at(table, 0.13, 0.3, 1.5 * TAIL_SCALE * I_LOCK / 2 / W_PAIR)
    tail = VDD[corner] - 0.3 * V_SWING - vgs
    print(f"    {corner:8s} Vgs = {vgs:.3f} V  tail = {tail:.3f} V  (0.15 V or more)")

# ----------------------------------------------------------------------
# Ring bias
# ----------------------------------------------------------------------
# The swing reference is a resistor in parallel with a long PMOS diode. The
# resistor sets the drop at cold, where the diode's threshold is high; at
# hot the diode takes the bias current and holds the drop near its Vsg, so
# the reference does not fall at cold the way a bias current through a
# resistor does.
R_SWING_L = 150.0
c_loads = 9 * Table("pmos", "tt").at_vgs(0.13, 0.3, 0.8)["cgg_f"] * W_LOAD_SLICE * SLICES
c_ff = 0.7e-12   # 0.5 pF left 57 degrees of ring bias margin at ff_cold and 0.3 V
c_vtn = 2e-12    # vtn pole near 4 ns, so a supply edge on the mirror drains stays small
c_x = 0.553e-12  # Cx from the converter's source to vtn: part of a vctrl step reaches the tails at once
c_vcn = 0.5e-12
c_swing = 0.25e-12

# Rf carries half of the converter NMOS current, and its drop must follow
# the load gate slope dvpl/dIconv near lock. 6.1 kohm gave 125 % of the
# settled step at once (vco bench pulse_response_pct, tt and ss_hot).
R_FF = 4.9e3
print("ring bias")
print(f"  swing resistor  {R_SWING_L * RPPD_SQUARE / 0.5 / 1e3:.0f} kohm  rppd w = 0.5 um  l = {R_SWING_L:.1f} um")
print(f"  swing clamp     W = 12.00 um  L = 2 um  (four fingers, carries the bias current at hot)")
print(f"  swing cascode   W = 8.00 um  L = 0.3 um  (gate vcn, as the input diode's own cascode)")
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
print(f"  Cx              {cmim_side(c_x):.1f} x {cmim_side(c_x):.1f} um  ({c_x * 1e15:.0f} fF, converter source to vtn)")
# At Iconv rather than Iconv/4 the diode recovers vcn within about 10 ns
# after en connects the cross-coupled cascodes (design notes, section 3).
print(f"  vcn copy        W = {W_PMOS:.2f} um  L = 0.3 um  (Iconv)")
print(f"  vcn diode       W = 4.00 um  L = 2 um  (tail drain near 0.15 V at the lock point)")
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
