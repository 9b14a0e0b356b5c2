#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import dc, spice, trim

TRIM_CODES = (48, 80)
TRANSITION = 512


def main():
    if os.environ.get("SIGNOFF_CORNER") != "typical":
        raise ValueError("the production trim search runs at the typical corner only")
    bench = dc.Bench(spice.work_folder())

    # production search at typical, 1.8 V
    inputs = trim.boundary_inputs(transition=TRANSITION)
    files = [bench.code_file(f"trim{code}", inputs, code, supply=1.8) for code in TRIM_CODES]
    chosen = trim.pick_trim(*files, transition=TRANSITION)
    print(f"trim_code = {chosen.code}")
    print(f"boundary_error_first_lsb = {chosen.error_first:.4f}")
    print(f"boundary_error_second_lsb = {chosen.error_second:.4f}")
    print(f"held_trim_code = {dc.TYPICAL_TRIM_CODE}")
    print(f"trim_code_offset = {chosen.code - dc.TYPICAL_TRIM_CODE}")

    bench.print_vcm()
    bench.print_decisions()
    bench.print_cost()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.CodeFileError, ValueError) as error:
        print(f"adc_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
