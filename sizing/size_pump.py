#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_pump.py  charge pump, its drivers and dummy buffer
# ----------------------------------------------------------------------
from gmid import CORNERS, Table, vgs_at

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
RPPD_SQUARE = 260.0
CMIM_AREA = 1.5e-15

K_PUMP = 8
# The down source keeps the width it had at Iconv/5, so it runs deeper in
# weak inversion at Iconv/8; at 8 um (the same density) the up and down
# charges differed by 10.2 % at the top of the window at ff_cold.
W_DOWN = 12.8                # down source devices
I_CONV = (40e-6, 120e-6)     # converter current over the window
I_BIAS = 10e-6               # spare bias output ib
W_UNIT = 20.0                # converter PMOS, ng = 4, L = 0.3 um
W_UNIT_CASCODE = 20.0        # converter cascode, ng = 4, L = 0.3 um

I_AMPLIFIER = 15 * I_BIAS    # each of the four MCML amplifiers
DOWN_DRAIN = 0.18            # down source drain, held by the cascode bias

I_BUFFER_PAIR = I_BIAS / 2   # each input pair tail of the dummy buffer
I_BUFFER_OUT = 4 * I_BIAS    # output stage
C_HOLD = 0.5e-12
C_MILLER = 0.6e-12


def rppd_length(ohm, width_um):
    return ohm * width_um / RPPD_SQUARE


def cmim_side(farad):
    return (farad / CMIM_AREA) ** 0.5


# ----------------------------------------------------------------------
# Converter copies
# ----------------------------------------------------------------------
w_copy = W_UNIT / K_PUMP
w_copy_cascode = W_UNIT_CASCODE / K_PUMP
print("converter copies")
print(f"  Ip           Iconv/{K_PUMP}, {I_CONV[0] / K_PUMP * 1e6:.1f} to {I_CONV[1] / K_PUMP * 1e6:.1f} uA")
print(f"  source       w = {w_copy:.2f} um  l = 0.3 um   (unit over {K_PUMP}, one finger)")
print(f"  cascode      w = {w_copy_cascode:.2f} um  l = 0.3 um  (unit over {K_PUMP}, own well)")

# ----------------------------------------------------------------------
# Down source
# ----------------------------------------------------------------------
# The lower devices run in weak inversion so that they saturate at the
# drain voltage the cascode leaves them.
print("down source")
print(f"  lower pair   w = {W_DOWN:.2f} um  l = 0.5 um   ng = 2")
print(f"  cascodes     w = {W_DOWN:.2f} um  l = 0.3 um")
print("  level diode  w = 4.00 um  l = 1.0 um")
print("  gate voltage and cascode bias resistor over the corners")
r_shift = DOWN_DRAIN / I_BIAS
for corner in CORNERS:
    n = Table("nmos", corner)
    gates = [vgs_at(n, 0.5, 0.15, i / K_PUMP / W_DOWN) for i in I_CONV]
    print(f"    {corner:8s} lower gate {gates[0]:.3f} to {gates[1]:.3f} V, drain {DOWN_DRAIN:.2f} V")
print(f"  bias resistor {r_shift / 1e3:.0f} kohm  rppd w = 0.5 um  l = {rppd_length(r_shift, 0.5):.0f} um")
print("  bias diode   w = 8.00 um  l = 0.3 um   (as the cascodes at ib)")

# ----------------------------------------------------------------------
# MCML to CMOS drivers
# ----------------------------------------------------------------------
# The pair must steer its tail on the 0.27 V MCML swing at ss_hot; its
# mirror must carry the whole tail within 1.08 V.
print("drivers")
print(f"  tail         w = 30.00 um  l = 1.0 um  ng = 3  ({I_AMPLIFIER / I_BIAS:.0f} ib, {I_AMPLIFIER * 1e6:.0f} uA)")
for corner in CORNERS:
    n, p = Table("nmos", corner), Table("pmos", corner)
    vgs_pair = vgs_at(n, 0.13, 0.3, I_AMPLIFIER / 2 / 4.0)
    vsg_mirror = vgs_at(p, 0.13, 0.6, I_AMPLIFIER / 6.0)
    print(f"    {corner:8s} pair Vgs {vgs_pair:.3f} V at the crossing, mirror Vsg {vsg_mirror:.3f} V "
          f"at the whole tail, {VDD[corner] - vsg_mirror:.3f} V left for the output high")
print("  pair         w = 4.00 um  l = 0.13 um  ng = 2")
print("  mirror       w = 6.00 um  l = 0.13 um  ng = 2")
print("  nor nmos     w = 1.00 um  l = 0.13 um")
print("  nor pmos     w = 4.00 um  l = 0.13 um")
print("  nand         w = 2.00 um  l = 0.13 um")

# ----------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------
print("switches")
print("  down         w = 0.50 um  l = 0.13 um")
print("  up           w = 2.00 um  l = 0.13 um")

# ----------------------------------------------------------------------
# Dummy buffer
# ----------------------------------------------------------------------
print("dummy buffer")
print(f"  nmos pair    w = 8.00 um  l = 1.0 um   ({I_BUFFER_PAIR * 1e6:.0f} uA tail)")
print(f"  pmos pair    w = 16.00 um  l = 1.0 um  ({I_BUFFER_PAIR * 1e6:.0f} uA tail)")
print("  pmos mirror  w = 4.00 um  l = 1.0 um")
print("  nmos mirror  w = 1.00 um  l = 2.0 um")
density = I_BUFFER_PAIR / 2 / 4.0
w_out = I_BUFFER_OUT / density
print(f"  output       w = {w_out:.2f} um  l = 1.0 um  ng = 8  (mirror density {density * 1e6:.2f} uA/um)")
print(f"  output sink  w = 8.00 um  l = 1.0 um  ng = 2  ({I_BUFFER_OUT * 1e6:.0f} uA)")
print("  input range of each pair")
for corner in CORNERS:
    n, p = Table("nmos", corner), Table("pmos", corner)
    vgs_n = vgs_at(n, 1.0, 0.3, I_BUFFER_PAIR / 2 / 8.0)
    vsg_p = vgs_at(p, 1.0, 0.3, I_BUFFER_PAIR / 2 / 16.0)
    print(f"    {corner:8s} nmos pair from {vgs_n + 0.1:.2f} V, pmos pair up to {VDD[corner] - vsg_p - 0.1:.2f} V, "
          f"window 0.30 to {VDD[corner] - 0.3:.2f} V")
print(f"  hold cap     {cmim_side(C_HOLD):.0f} x {cmim_side(C_HOLD):.0f} um")
print(f"  miller cap   {cmim_side(C_MILLER):.0f} x {cmim_side(C_MILLER):.0f} um")
