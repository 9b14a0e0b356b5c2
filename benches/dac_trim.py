#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import dac, spice, trim


def main():
    folder = spice.work_folder()
    vref = float(spice.setting("SIGNOFF_VREF"))
    at_typical = spice.setting("SIGNOFF_CORNER") == "typical"
    header = spice.corner_header()
    typical = header if at_typical else spice.typical_header(folder)

    # weights at mid code here and the search codes at typical, one run at a time
    if at_typical:
        full = searched = dac.simulate([dac.MID_CODE, *dac.SEARCH_CODES], ["full"], folder, "full", header)
    else:
        searched = dac.simulate(list(dac.SEARCH_CODES), ["full"], folder, "search_typical", typical)
        full = dac.simulate([dac.MID_CODE], ["full"], folder, "full", header)

    # code chosen at typical and held
    chosen = dac.search(searched, folder, "search", vref)
    runs = [(full, "chosen", header)] + ([] if at_typical else [(searched, "chosen_typical", typical)])
    for found, name, corner in runs:
        if chosen.code not in found:
            found.update(dac.simulate([chosen.code], ["full"], folder, name, corner))
    trimmed = dac.weight_error(full[chosen.code]["steps"])

    # A mismatch draw prints its trimmed error alone, since the bank's reach and step are corner rows.
    # So does the drawn DAC's own configuration, whose only row is the trimmed error.
    if os.environ.get("SIGNOFF_SEED") or "--trimmed-error" in sys.argv[1:]:
        print(f"trim_code = {chosen.code}")
        print(f"untrimmed_error_lsb = {dac.weight_error(full[dac.MID_CODE]['steps']):.4f}")
        print(f"trimmed_error_lsb = {abs(trimmed):.4f}")
        return
    bits = dac.simulate(dac.bank_codes(), ["bits"], folder, "bits", header)
    pair = dac.simulate([dac.MID_CODE], ["pair"], folder, "pair", header)

    # trim bank from the bit codes
    ratio = dac.unit_ratio(full[dac.MID_CODE]["steps"])
    node = {code: dac.lsb_node_cu(value["plate6"] * ratio, value["segment"]) for code, value in bits.items()}
    capacitances = dac.bit_capacitances(node)
    low, high = dac.reach(node[0], capacitances)
    units = dac.node_units(spice.cell_netlist().read_text())
    at_full = node[0] + dac.bank_capacitance(capacitances, (1 << dac.TRIM_BITS) - 1)

    print(f"* search at typical, codes {dac.SEARCH_CODES[0]} and {dac.SEARCH_CODES[1]}: procedure "
          f"{chosen.error_first:+.4f} and {chosen.error_second:+.4f} LSB, weights "
          + " and ".join(f"{dac.weight_error(searched[code]['steps']):+.4f}" for code in dac.SEARCH_CODES) + " LSB")
    print(f"* trim bits, cu: {' '.join(f'{value:.4f}' for value in capacitances)}")
    ends = (0, dac.MID_CODE, (1 << dac.TRIM_BITS) - 1)
    errors = ", ".join(f"{dac.node_error(node[0] + dac.bank_capacitance(capacitances, code)):+.4f}" for code in ends)
    print(f"* error from the bank at trim codes {', '.join(map(str, ends))}: {errors} LSB")
    carries = dac.carry_steps(node)
    print("* measured carries, cu: " + ", ".join(f"{low} to {high} {value:.4f}" for (low, high), value in carries.items())
          + f"; largest summed step {dac.largest_step(capacitances):.4f}")
    print(f"* lsb node at full trim code {at_full:.3f} cu beside the bridge, of which {units} are mim units")
    print(f"trim_code = {chosen.code}")
    print(f"unit_cap_ff = {pair[dac.MID_CODE]['cu'] * 1e15:.4f}")
    print(f"untrimmed_error_lsb = {dac.weight_error(full[dac.MID_CODE]['steps']):.4f}")
    print(f"trimmed_error_lsb = {abs(trimmed):.4f}")
    print(f"trim_low_cu = {low:.4f}")
    print(f"trim_high_cu = {high:.4f}")
    print(f"trim_step_cu = {dac.trim_step(capacitances, node):.4f}")
    print(f"cp3_cu = {at_full - units:.4f}")
    print(f"cp3_ff = {(at_full - units) * pair[dac.MID_CODE]['cu'] * 1e15:.3f}")
    if not at_typical:
        print(f"held_code_drift_lsb = {trimmed - dac.weight_error(searched[chosen.code]['steps']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.CodeFileError, ValueError) as error:
        print(f"dac_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
