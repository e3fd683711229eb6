#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gain.py  proportional step, loop delay and filter at the lock point
# ----------------------------------------------------------------------
import sys

import cdr_bench as bench
from cdr_bench import UI, BenchError, Corner, MeasurementError, report
from measure.prbs import prbs7


def main():
    corner = Corner()
    bits = prbs7(int(bench.RELEASE / UI) + 20)
    # The sweep alone sets the lock point: a step of a few 0.1 % in the
    # ring's rate moves neither the pulse's charge nor R1.
    vforce, kvco = bench.swept_point(corner, 0.0, bits)
    response = bench.loop_response(corner, vforce)
    loop_filter = bench.filter_figures(corner, vforce)

    # d = KVCO x Ip x R1 / f with Ip the charge of one real pulse over half a UI
    hold = (loop_filter["c1_pf"] + loop_filter["c2_pf"]) * 1e-12
    charge = {direction: abs(response[direction]["dv_mv"]) * 1e-3 * hold for direction in ("up", "down")}
    step = {direction: kvco * charge[direction] / (0.5 * UI) * loop_filter["r1_ohm"] * UI * 100
            for direction in ("up", "down")}
    report("d_pct", min(step.values()))
    report("d_up_pct", step["up"])
    report("d_down_pct", step["down"])
    report("q_up_fc", charge["up"] * 1e15)
    report("q_down_fc", charge["down"] * 1e15)
    report("phase_step_up_pct", response["up"]["step_pct"])
    report("phase_step_down_pct", response["down"]["step_pct"])
    report("loop_delay_ui", max(response["up"]["delay_ui"], response["down"]["delay_ui"]))
    for name in ("r1_ohm", "r1c1_ui", "r1c2_ui"):
        report(name, loop_filter[name])
    report("vctrl_lock_v", vforce)
    report("kvco_ghz_per_v", kvco / 1e9)
    report("cpu_s", bench.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, ValueError) as failure:
        print(f"gain bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
