#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pulse.py  the ring's phase answer to one control pulse at its lock point
# ----------------------------------------------------------------------
# The ring with its converter, bias and replica loop, loaded as in the
# macro, its control node driven through 100 ohm at the level of the 1 GHz
# point. A 20 mV, 0.5 ns pulse on the control node, about one pump pulse
# through R1, moves the ring's phase ahead of an undisturbed run. The loop
# sees the part of that step that arrives within its delay; a part that
# comes back later, or is given back and regained, moves the phase after
# the loop has decided. The bench reads the step, how much of it the ring
# gives back after any earlier high, and when it stays within 20 % of its
# final value. A slow remainder under 20 % moves the loop's phase less
# than one pulse does within the loop delay.
import sys

import cdr_bench as bench
import characterise
import ring_clock
from cdr_bench import BenchError, Corner, MeasurementError, note, report
from measure.response import pulse_answer

OBSERVE = 31e-9            # pulsed run after the pulse's start, past the settled window
SETTLED = (20e-9, 30e-9)   # window after the pulse's start that sets the final step
BAND = 0.2                 # share of the final step that counts as settled


def main():
    corner = Corner()
    level, _ = ring_clock.lock_level(corner, "pulse")
    pulse = characterise.ring_pulse(corner, level, observe=OBSERVE, name="pulse")
    start = characterise.PULSE_START
    answer = pulse_answer(pulse["times"], pulse["advance"], start,
                          start + SETTLED[0], start + SETTLED[1], band=BAND)
    note(f"pulse: vctrl {pulse['vctrl']:.4f} V, ring {pulse['frequency'] / 1e9:.5f} GHz")
    report("step_ps", answer["step"] * 1e12)
    report("giveback_pct", answer["giveback"] * 100)
    report("settle_ns", answer["settle"] * 1e9)
    report("peak_share_pct", 100 * max(pulse["advance"]) / answer["step"])
    report("vctrl_lock_v", pulse["vctrl"])
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError) as failure:
        print(f"pulse bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
