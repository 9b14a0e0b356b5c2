#!/usr/bin/env python3
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import converter, dc, spice, trim

TRIM_CODES = (48, 80)
TRANSITION = 512
RANGE_POINTS = [0.0, 0.15, 0.3, 0.45, 0.8, 0.95, 1.05, 1.2]


def tester_file(folder, name, inputs, trim_code, codes):
    path = folder / f"{name}.codes"
    trim.write_code_file(path, trim.CodeFile(inputs, trim_code, codes))
    return trim.read_code_file(path)


def convert_groups(folder, groups, trim_code):
    """Each group in its own run, side by side, returned as the tester's files read back."""
    with ThreadPoolExecutor(len(groups)) as pool:
        runs = {name: pool.submit(converter.convert, inputs, trim_code, folder, name) for name, inputs in groups.items()}
        return [tester_file(folder, name, groups[name], trim_code, run.result()) for name, run in runs.items()]


def main():
    folder = spice.work_folder()
    at_typical = os.environ.get("SIGNOFF_CORNER") == "typical"
    typical = spice.corner_header() if at_typical else spice.typical_header(folder)

    # trim search at typical
    inputs = trim.boundary_inputs(transition=TRANSITION)
    with ThreadPoolExecutor(len(TRIM_CODES)) as pool:
        runs = [pool.submit(converter.convert, inputs, code, folder, f"trim{code}", typical, None, 1.8) for code in TRIM_CODES]
        files = [tester_file(folder, f"trim{code}", inputs, code, run.result()) for code, run in zip(TRIM_CODES, runs)]
    chosen = trim.pick_trim(*files, transition=TRANSITION)
    print(f"trim_code = {chosen.code}")
    print(f"boundary_error_first_lsb = {chosen.error_first:.4f}")
    print(f"boundary_error_second_lsb = {chosen.error_second:.4f}")

    # two-point fit at the run's corner, code held
    groups = {"fit_low": dc.group(0.05 * converter.VREF), "fit_high": dc.group(0.95 * converter.VREF)}
    low, high = convert_groups(folder, groups, chosen.code)
    gain, offset = trim.fit_two_point(low, high)
    print(f"fit_gain = {gain:.5f}")
    print(f"fit_offset_lsb = {offset:.3f}")

    # test inputs at fitted code centres
    boundary = [dc.centre_of(code, gain, offset) for code in range(TRANSITION - 4, TRANSITION + 4)]
    spread = [dc.centre_of(dc.code_near(volts, gain, offset), gain, offset) for volts in RANGE_POINTS]
    boundary_file, spread_file = convert_groups(folder, {"test_boundary": boundary, "test_range": spread}, chosen.code)
    boundary_residual = trim.residual(boundary_file, gain, offset)
    range_residual = trim.residual(spread_file, gain, offset)
    for volts, code, value in zip(spread, spread_file.codes, range_residual):
        print(f"* range input {volts:.6f} V: code {code}, residual {value:+.3f} LSB")
    print(f"code_at_zero = {spread_file.codes[0]}")
    print(f"code_at_full = {spread_file.codes[-1]}")
    print(f"boundary_residual_lsb = {dc.worst(boundary_residual):.4f}")
    print(f"range_residual_lsb = {dc.worst(range_residual):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.CodeFileError, ValueError) as error:
        print(f"adc_dc failed: {error}", file=sys.stderr)
        sys.exit(1)
