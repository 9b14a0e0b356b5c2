#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import converter, dc, ripple, spice, sweep

TRIM_CODE = 64
# 1 ns steps over the 27.03 ns ripple period
SWEEP_DELAYS = [step * 1e-9 for step in range(28)]
CONVERSION_DELAYS = 4


def main():
    folder = spice.work_folder()
    cpu = simulated = 0.0

    # delay sweep in one deck, with the blocks driven from sources in place of the controller
    # the MSB decision holds the sampling instant, where coupling that only the P side sees lands
    start = dc.volts_at(512)
    (clean, swept), seconds = sweep.run(start, TRIM_CODE, SWEEP_DELAYS, folder, "sweep")
    cpu += seconds
    simulated += (len(SWEEP_DELAYS) + 1) * sweep.STOP
    print(f"* sweep: {len(SWEEP_DELAYS) + 1} cases in one run, {simulated * 1e6:.3f} us simulated, {cpu:.1f} s CPU")
    print(f"* sweep clean TOPP - TOPN at the MSB decision: {clean * 1e3:+.4f} mV")
    disturbance = {delay: abs(value - clean) for delay, value in swept.items()}
    print(f"* sweep disturbance by delay: "
          f"{' '.join(f'{delay * 1e9:.0f}:{value * 1e3:.3f}' for delay, value in disturbance.items())} mV")
    worst = ripple.worst_delays(disturbance, CONVERSION_DELAYS)
    print(f"sweep_worst_mv = {disturbance[worst[0]] * 1e3:.4f}")
    for rank, delay in enumerate(worst):
        print(f"sweep_delay{rank}_ns = {delay * 1e9:.1f}")

    # eight mid-scale conversions, clean and at the worst delays
    inputs = dc.group(start)
    means = {}
    for delay in [None, *worst]:
        wave = None if delay is None else converter.Ripple(delay)
        name = "eight_clean" if delay is None else f"eight_{delay * 1e9:04.1f}ns"
        run = converter.convert(inputs, TRIM_CODE, folder, name, ripple=wave)
        cpu += run.cpu
        simulated += run.simulated
        means[delay] = run.codes
        print(f"* run {name}: {run.simulated * 1e6:.3f} us simulated, {run.cpu:.1f} s CPU")
        print(f"* {name} VCM - VREF/2 at each sampling instant: "
              f"{' '.join(f'{value * 1e3:+.2f}' for value in run.vcm_error)} mV")
    clean = means.pop(None)
    shifts = [ripple.mean_shift(clean, codes) for codes in means.values()]
    for delay, shift in zip(worst, shifts):
        print(f"* ripple delay {delay * 1e9:.1f} ns: mean shift {shift:+.3f} LSB")
    print(f"clean_mean_code = {sum(clean) / len(clean):.3f}")
    print(f"shift_lsb = {max(abs(shift) for shift in shifts):.4f}")
    print(f"* {simulated * 1e6:.2f} us simulated in {cpu:.0f} s CPU, {cpu / (simulated * 1e6):.2f} s/us")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"adc_ripple failed: {error}", file=sys.stderr)
        sys.exit(1)
