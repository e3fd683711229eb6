#!/usr/bin/env python3
# ----------------------------------------------------------------------
# size_decap.py  damped on-die decoupling against the bond wire
# ----------------------------------------------------------------------
import cmath
import math

# ----------------------------------------------------------------------
# Package and targets
# ----------------------------------------------------------------------
L_WIRE    = 1e-9      # H, bond wire
R_WIRE    = 0.2       # ohm
C_TOTAL   = 100e-12   # F
DAMPED    = 0.90      # share of C_TOTAL behind the resistor
SEGMENTS  = 3         # damped segments, each with its own resistor
DIRECT    = 1         # undamped instances
DENSITY   = 1.5e-3    # pF/um^2, cap_cmim
SHEET     = 260.0     # ohm/square, rppd at tt
HEAD      = 35.0      # ohm um, rppd head resistance at each end


def die_gain(freq, r_damp):
    """Ripple at the die over ripple at the pin."""
    s = 2j * math.pi * freq
    c_direct = C_TOTAL * (1 - DAMPED)
    c_damped = C_TOTAL * DAMPED
    z_die = 1 / (s * c_direct + 1 / (r_damp + 1 / (s * c_damped)))
    return abs(z_die / (z_die + R_WIRE + s * L_WIRE))


def peak(r_damp):
    freqs = [10 ** (6 + k / 200) for k in range(800)]
    return max(die_gain(f, r_damp) for f in freqs)


def main():
    r_char = math.sqrt(L_WIRE / C_TOTAL)
    f_res = 1 / (2 * math.pi * math.sqrt(L_WIRE * C_TOTAL))
    q_bare = 2 * math.pi * f_res * L_WIRE / R_WIRE
    print(f"sqrt(L/C)        {r_char:6.2f} ohm")
    print(f"resonance        {f_res / 1e6:6.0f} MHz, Q {q_bare:.1f} undamped")

    # damping resistor for the flattest pin-to-die response
    # The optimum sits above sqrt(L/C) because the undamped share still
    # resonates with the wire; the peak gain stands in for Q.
    best = min((peak(r / 100), r / 100) for r in range(100, 2000, 10))
    r_damp = best[1]
    print(f"damping r        {r_damp:6.2f} ohm, peak die gain {best[0]:.2f}")
    print(f"at sqrt(L/C)     {r_char:6.2f} ohm, peak die gain {peak(r_char):.2f}")

    # layout of the damped segments
    r_segment = r_damp * SEGMENTS
    width = 20.0
    length = round((r_segment - 2 * HEAD / width) * width / SHEET, 2)
    c_segment = C_TOTAL * DAMPED / SEGMENTS
    side_segment = round(math.sqrt(c_segment * 1e12 / DENSITY), 1)
    side_direct = round(math.sqrt(C_TOTAL * (1 - DAMPED) / DIRECT * 1e12 / DENSITY), 1)
    print(f"segment rppd     w = {width} um  l = {length} um  ({r_segment:.2f} ohm), {SEGMENTS} off")
    print(f"segment cap_cmim w = l = {side_segment} um  ({side_segment ** 2 * DENSITY:.1f} pF), {SEGMENTS} off")
    print(f"direct cap_cmim  w = l = {side_direct} um  ({side_direct ** 2 * DENSITY:.1f} pF), {DIRECT} off")


if __name__ == "__main__":
    main()
