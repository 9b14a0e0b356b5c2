#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import dac, dc, model, spice

STEP_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
AC_CODES = sorted({0, *(1 << bit for bit in range(model.TRIM_BITS)), 127})
TRIM_CODES = range(1 << model.TRIM_BITS)
LIMIT_LSB = 0.25
COLUMNS = ["code", "model_lsb", "plate_steps_lsb"]


def parameters(capacitances, lsb_units, temperature):
    """Model parameters of the array alone.

    The boundary error depends on the capacitances only, so the comparator, sampler and supply entries
    are left at neutral values.
    """
    first = capacitances[0]
    return model.Parameters(
        to_msb=first["to_msb"], to_lsb=first["to_lsb"], bridge=first["bridge"], msb_node=first["msb_node"],
        lsb_node={code: entry["lsb_node"] for code, entry in capacitances.items()},
        lsb_units=lsb_units, unit_sigma=0.0,
        vcm_capacitance=first["vcm_capacitance"], vcm_resistance=first["vcm_resistance"],
        temperature=temperature, tau_volts=(0.0, model.VREF), tau={plate: (0.0, 0.0) for plate in model.MSB},
        noise=0.0, offset=0.0, offset_sigma=0.0, cm_slope=0.0, cm_slope_sigma=0.0,
        ripple_delays=(0.0, model.RIPPLE_PERIOD / 2), ripple=(0.0, 0.0))


def model_line(values):
    return {code: model.Converter(values, model.NOMINAL, code, ripple=False).boundary_error() for code in TRIM_CODES}


def write_table(line, steps, path):
    rows = [" ".join(COLUMNS)]
    for code in TRIM_CODES:
        simulated = f"{steps[code]:.5f}" if code in steps else "-"
        rows.append(f"{code} {line[code]:.5f} {simulated}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    """boundary.txt back into the model's line and the plate-step errors, each by trim code."""
    rows = spice.column_rows(path, COLUMNS)
    line, steps = {}, {}
    for text in rows:
        words = text.split()
        try:
            if len(words) != 3:
                raise ValueError
            code = int(words[0])
            line[code] = float(words[1])
            if words[2] != "-":
                steps[code] = float(words[2])
        except ValueError:
            raise ValueError(f"{path}: unreadable line {text!r}") from None
        if not all(math.isfinite(number) for number in (line[code], steps.get(code, 0.0))):
            raise ValueError(f"{path}: unreadable line {text!r}")
    if sorted(line) != list(TRIM_CODES):
        raise ValueError(f"{path} does not hold every trim code once")
    if len(steps) < 2:
        raise ValueError(f"{path} holds fewer than two simulated codes")
    return line, steps


def worst_difference(line, steps):
    """Largest model less plate-step error over the simulated codes, as a magnitude."""
    if not steps:
        raise ValueError("no simulated codes to compare")
    return max(abs(line[code] - value) for code, value in steps.items())


def main():
    folder = spice.work_folder()
    header = spice.corner_header()
    netlist = spice.cell_netlist().read_text()

    # small-signal capacitances for the model, then the plate steps of every code in one run
    log = spice.run(dac.capacitance_deck(AC_CODES), folder, "array", header)
    capacitances = dac.read_capacitances(log, AC_CODES)
    temperature = float(spice.setting("SIGNOFF_TEMP")) + 273.15
    line = model_line(parameters(capacitances, dac.node_units(netlist) - dac.LSB_ARRAY_CU, temperature))
    found = dac.simulate(list(STEP_CODES), ["full"], folder, "steps", header)
    steps = {code: dac.weight_error(found[code]["steps"]) for code in STEP_CODES}
    write_table(line, steps, folder / "boundary.txt")

    inside = [code for code in TRIM_CODES if abs(line[code]) <= LIMIT_LSB]
    print("* plate steps by code: " + " ".join(f"{code}:{value:+.4f}" for code, value in steps.items()) + " LSB")
    print("* model at the same codes: " + " ".join(f"{code}:{line[code]:+.4f}" for code in STEP_CODES) + " LSB")
    print(f"* model within {LIMIT_LSB} LSB at trim codes {inside[0]} to {inside[-1]}" if inside
          else f"* model within {LIMIT_LSB} LSB at no trim code")
    best = min(TRIM_CODES, key=lambda code: abs(line[code]))
    print(f"model_best_code = {best}")
    print(f"model_held_code_lsb = {line[dc.TYPICAL_TRIM_CODE]:.4f}")
    print(f"model_step_lsb = {(line[TRIM_CODES[-1]] - line[0]) / TRIM_CODES[-1]:.5f}")
    print(f"plate_steps_low_lsb = {steps[STEP_CODES[0]]:.4f}")
    print(f"plate_steps_high_lsb = {steps[STEP_CODES[-1]]:.4f}")
    print(f"agreement_worst_lsb = {worst_difference(line, steps):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"dac_codes failed: {error}", file=sys.stderr)
        sys.exit(1)
