#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import converter, dc, ripple, spice

WORKERS = 4
TRIM_CODE = 64
# 1 ns steps over the 27.03 ns ripple period
SWEEP_DELAYS = [step * 1e-9 for step in range(28)]
CONVERSION_DELAYS = 4


def main():
    folder = spice.work_folder()
    # the MSB decision holds the sampling instant, where coupling that only the P side sees lands
    probes = ripple.decision_probes(edges=(4,))
    start = dc.volts_at(512)

    def sweep(delay):
        wave = None if delay is None else converter.Ripple(delay)
        name = "sweep_clean" if delay is None else f"sweep_{delay * 1e9:04.1f}ns"
        return converter.probe([start], TRIM_CODE, folder, name, probes, ripple=wave)

    # the first decision at each delay, over a whole ripple period
    with ThreadPoolExecutor(WORKERS) as pool:
        clean, *swept = pool.map(sweep, [None, *SWEEP_DELAYS])
    disturbance = {delay: ripple.disturbance(clean, values) for delay, values in zip(SWEEP_DELAYS, swept)}
    worst = ripple.worst_delays(disturbance, CONVERSION_DELAYS)
    print(f"sweep_worst_mv = {disturbance[worst[0]] * 1e3:.4f}")
    for rank, delay in enumerate(worst):
        print(f"sweep_delay{rank}_ns = {delay * 1e9:.1f}")

    # eight mid-scale conversions, clean and at the worst delays
    inputs = dc.group(start)

    def convert(delay):
        wave = None if delay is None else converter.Ripple(delay)
        name = "eight_clean" if delay is None else f"eight_{delay * 1e9:04.1f}ns"
        return converter.convert(inputs, TRIM_CODE, folder, name, ripple=wave)

    with ThreadPoolExecutor(WORKERS) as pool:
        clean, *rippled = pool.map(convert, [None, *worst])
    shifts = [ripple.mean_shift(clean, codes) for codes in rippled]
    for delay, shift in zip(worst, shifts):
        print(f"* ripple delay {delay * 1e9:.1f} ns: mean shift {shift:+.3f} LSB")
    print(f"clean_mean_code = {sum(clean) / len(clean):.3f}")
    print(f"shift_lsb = {max(abs(shift) for shift in shifts):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"adc_ripple failed: {error}", file=sys.stderr)
        sys.exit(1)
