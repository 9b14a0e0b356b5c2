#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import dc, powerup, spice

INPUTS = {"mid": dc.volts_at(512), "full": dc.volts_at(960)}
# frame 0 starts 1.2 us after the supplies are up, and VCM needs about 50 us to come within 1 LSB at typical,
# so the run goes on for 97 us to cover the slower corners
FRAMES = 96
# the steady codes are those of the last frames of the same run, two adjacent ones for an input on a transition
STEADY_FRAMES = 8
CELLS = ["sar_sample", "sar_dac", "sar_comp", "sar_drv"]


def main():
    folder = spice.work_folder()
    corner = spice.setting("SIGNOFF_CORNER")
    supply = float(spice.setting("SIGNOFF_VDD"))
    views = powerup.netlist_views(spice.cell_netlist(), CELLS)
    code = dc.TYPICAL_TRIM_CODE
    print(f"trim_code = {code}")

    columns = []
    for label, volts in INPUTS.items():
        run = powerup.power_up(volts, code, folder, f"powerup_{label}", FRAMES, supply)
        print(f"* {label} {volts:.6f} V, codes by frame: {' '.join(str(value) for value in run.codes)}")
        print(f"* {label} VCM - VREF/2 at each sampling instant: "
              f"{' '.join(f'{value * 1e3:+.2f}' for value in run.vcm_at_frames)} mV")
        values = powerup.figures(run, STEADY_FRAMES)
        columns.append(values)
        for (key, _, _), value in zip(powerup.ROWS, values):
            print(f"{label}_{key} = {value:.6g}")

    plan = run.plan
    notes = [
        f"VDDA and VDDD ramp from 0 to {supply:g} V and VREF from 0 to {spice.setting('SIGNOFF_VREF')} V in "
        f"{plan.ramp * 1e6:g} us, together with VIN, from an operating point at zero supplies. RST_N is released "
        f"{(plan.release - plan.supplies_up) * 1e6:.3f} us after the supplies are up, and frame 0 starts at "
        f"{(plan.first_frame - plan.supplies_up) * 1e6:.3f} us.",
        f"Nodes are settled once they stay within {powerup.LSB * 1e3:.3f} mV of VREF/2 at every time point "
        f"before frame 0 samples and at every later sampling instant. A code is right if the last "
        f"{STEADY_FRAMES} of {FRAMES} frames gave it. Trim code {code}.",
        "Views: " + ", ".join(f"{cell} {view}" for cell, view in views.items()) + ".",
    ]
    path = folder / "powerup.md"
    powerup.write_table(path, corner, list(INPUTS.values()), columns, notes)
    print(path.read_text(), end="")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, powerup.PowerUpError, powerup.TableError, ValueError) as error:
        print(f"powerup failed: {error}", file=sys.stderr)
        sys.exit(1)
