#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_pump.py  charge pump, force switch and their level shifters
# ----------------------------------------------------------------------
from gmid import CORNERS, Table, vgs_at, width_um

# ----------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------
VDD = {"tt": 1.2, "ss_hot": 1.08, "ss_cold": 1.08, "ff_cold": 1.32}
RPPD_SQUARE = 260.0
CMIM_AREA = 1.5e-15

K_PUMP = 12
I_LOCK = 50e-6             # Iconv at lock, tt
W_TAIL_UNIT = 5.37         # unit ring tail, L = 0.5 um
W_PMOS_UNIT = 20.0         # unit converter PMOS, L = 0.3 um
I_FOLLOWER = 30e-6         # follower current into its rppd load
R_FOLLOWER = 20e3
R_DIVIDER = 6e3            # each half of the dummy bias divider

# The down mirror is a single narrow finger and carries about two thirds
# of its width ratio, so it is widened to match the up current at tt in
# the pump testbench.
NARROW_CORRECTION = 1.5


def rppd_length(ohm, width_um):
    return ohm * width_um / RPPD_SQUARE


# ----------------------------------------------------------------------
# Mirrors
# ----------------------------------------------------------------------
ip = I_LOCK / K_PUMP
w_down = W_TAIL_UNIT / K_PUMP
w_up = W_PMOS_UNIT / K_PUMP
print("mirrors")
print(f"  Ip           {ip * 1e6:.2f} uA at Iconv = {I_LOCK * 1e6:.0f} uA")
print(f"  down source  W = {w_down * NARROW_CORRECTION:.2f} um  L = 0.5 um  ({w_down:.2f} um by ratio, narrow-width corrected)")
print(f"  up source    W = {w_up:.2f} um  L = 0.3 um")

# ----------------------------------------------------------------------
# Level shifters and switches
# ----------------------------------------------------------------------
ntt = Table("nmos", "tt")
w_follower = round(width_um(ntt, 0.13, 0.6, 12, I_FOLLOWER) * 2) / 2
print("level shifters")
print(f"  follower     W = {w_follower:.2f} um  L = 0.13 um  gm/ID 12 at {I_FOLLOWER * 1e6:.0f} uA, tt")
print(f"  load         {R_FOLLOWER / 1e3:.0f} kohm  rppd w = 0.5 um  l = {rppd_length(R_FOLLOWER, 0.5):.1f} um")
print("  shifted levels and down-switch source (on gate - Vgs of a 2 um switch at Ip)")
for corner in CORNERS:
    n = Table("nmos", corner)
    shift = vgs_at(n, 0.13, 0.6, I_FOLLOWER / w_follower)
    high = VDD[corner] - shift
    low = high - 0.3
    nsrc = high - vgs_at(n, 0.13, 0.3, ip / 2.0)
    off = low - 0.3
    print(f"    {corner:8s} on {high:.3f} V  off {low:.3f} V  nsrc {nsrc:.3f} V  "
          f"off gate over vctrl = 0.3 V: {off:+.3f} V")

# ----------------------------------------------------------------------
# Dummy bias and force switch
# ----------------------------------------------------------------------
print("dummy bias")
print(f"  divider      2 x {R_DIVIDER / 1e3:.0f} kohm  rppd w = 1 um  l = {rppd_length(R_DIVIDER, 1):.1f} um"
      f"  moves {ip * R_DIVIDER / 2 * 1e3:.1f} mV at Ip")
print(f"  hold cap     20 x 20 um  ({400 * CMIM_AREA * 1e12:.2f} pF)")
print("force switch")
print("  NMOS and PMOS W = 1 um  L = 0.2 um  (0.3 nA off at 105 C; L = 1 um leaked 1.5 nA)")
print("reference input")
print("  parking diode  W = 2.00 um  L = 1.0 um")
