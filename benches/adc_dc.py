#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import converter, dc, spice, trim

TRIM_CODES = (48, 80)
TRANSITION = 512
RANGE_POINTS = [0.0, 0.15, 0.3, 0.45, 0.8, 0.95, 1.05, 1.2]
# an input that moves less than this from the frame before leaves VCM where the divider holds it
SMALL_STEP = 2 * converter.LSB


def tester_file(folder, name, inputs, trim_code, codes):
    path = folder / f"{name}.codes"
    trim.write_code_file(path, trim.CodeFile(inputs, trim_code, codes))
    return trim.read_code_file(path)


class Bench:
    """Runs one deck at a time and keeps what every run saw."""

    def __init__(self, folder):
        self.folder = folder
        self.runs = []
        self.cpu = 0.0
        self.simulated = 0.0

    def convert(self, name, inputs, trim_code, header=None, supply=None):
        run = converter.convert(inputs, trim_code, self.folder, name, header, None, supply)
        self.cpu += run.cpu
        self.simulated += run.simulated
        print(f"* run {name}: {run.simulated * 1e6:.3f} us simulated, {run.cpu:.1f} s CPU")
        self.runs.append((name, inputs, run))
        return run

    def code_file(self, name, inputs, trim_code, header=None, supply=None):
        run = self.convert(name, inputs, trim_code, header, supply)
        return tester_file(self.folder, name, inputs, trim_code, run.codes)


def main():
    folder = spice.work_folder()
    at_typical = os.environ.get("SIGNOFF_CORNER") == "typical"
    typical = spice.corner_header() if at_typical else spice.typical_header(folder)
    bench = Bench(folder)

    # trim search at typical
    inputs = trim.boundary_inputs(transition=TRANSITION)
    files = [bench.code_file(f"trim{code}", inputs, code, None if at_typical else typical, 1.8) for code in TRIM_CODES]
    chosen = trim.pick_trim(*files, transition=TRANSITION)
    print(f"trim_code = {chosen.code}")
    print(f"boundary_error_first_lsb = {chosen.error_first:.4f}")
    print(f"boundary_error_second_lsb = {chosen.error_second:.4f}")

    # boundary step at the run's corner, code held
    held = bench.code_file("held", inputs, chosen.code)
    print(f"held_boundary_error_lsb = {trim.boundary_error(held, TRANSITION):.4f}")

    # two-point fit at the run's corner, code held
    low = bench.code_file("fit_low", dc.group(0.05 * converter.VREF), chosen.code)
    high = bench.code_file("fit_high", dc.group(0.95 * converter.VREF), chosen.code)
    gain, offset = trim.fit_two_point(low, high)
    print(f"fit_gain = {gain:.5f}")
    print(f"fit_offset_lsb = {offset:.3f}")

    # test inputs at fitted code centres
    boundary = [dc.centre_of(code, gain, offset) for code in range(TRANSITION - 4, TRANSITION + 4)]
    spread = [dc.centre_of(dc.code_near(volts, gain, offset), gain, offset) for volts in RANGE_POINTS]
    boundary_file = bench.code_file("test_boundary", boundary, chosen.code)
    spread_file = bench.code_file("test_range", spread, chosen.code)
    boundary_residual = trim.residual(boundary_file, gain, offset)
    range_residual = trim.residual(spread_file, gain, offset)
    for volts, code, value in zip(spread, spread_file.codes, range_residual):
        print(f"* range input {volts:.6f} V: code {code}, residual {value:+.3f} LSB")
    print(f"code_at_zero = {spread_file.codes[0]}")
    print(f"code_at_full = {spread_file.codes[-1]}")
    print(f"boundary_residual_lsb = {dc.worst(boundary_residual):.4f}")
    print(f"range_residual_lsb = {dc.worst(range_residual):.4f}")

    # VCM at the sampling instants and the decisions of every run
    steady, stepped = dc.vcm_by_step([(inputs, run.vcm_error) for _, inputs, run in bench.runs], SMALL_STEP)
    for name, inputs, run in bench.runs:
        print(f"* {name} VCM - VREF/2 at each sampling instant: {' '.join(f'{value * 1e3:+.2f}' for value in run.vcm_error)} mV")
    print(f"vcm_error_mv = {dc.worst(steady) * 1e3:.3f}")
    if stepped:
        print(f"vcm_error_stepped_mv = {dc.worst(stepped) * 1e3:.3f}")
    # the comparator's threshold may differ from run to run, so the decisions are judged run by run
    overlaps = {name: converter.decision_overlap(run.decisions) for name, _, run in bench.runs}
    print(f"* decision overlap by run: {', '.join(f'{name} {value * 1e3:+.3f}' for name, value in overlaps.items())} mV")
    print(f"decision_overlap_mv = {max(overlaps.values()) * 1e3:.4f}")
    print(f"* {bench.simulated * 1e6:.2f} us simulated in {bench.cpu:.0f} s CPU, "
          f"{bench.cpu / (bench.simulated * 1e6):.2f} s/us")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.CodeFileError, ValueError) as error:
        print(f"adc_dc failed: {error}", file=sys.stderr)
        sys.exit(1)
