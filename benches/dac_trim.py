#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import spice, trim

MSB = (9, 8, 7, 6)
LSB = (5, 4, 3, 2, 1, 0)
PLATES = MSB + LSB
MSB_UNITS = 15
LSB_ARRAY_CU = 63
BRIDGE_CU = 2
SEGMENT = 64
TRIM_BITS = 7
# an untrimmed part sits at mid code, bit 6 alone
MID_CODE = 64
SEARCH_CODES = (48, 80)
# every MSB-segment transition, so the mismatch of single MSB units averages out of the estimate
TRANSITION = trim.MSB_TRANSITIONS
TRACKING_HIGH = (5,)

# the unit capacitor comes from plate 9, 8 cu, switched with the top plate held and floating
UNIT_PLATE = 9
UNIT_PLATE_CU = 8
PAIR_SLOTS = ("floating", "held")

# slot timing from each slot's start
SLOT_START = 100e-9
EDGE = 0.5e-9
RELEASE = 50e-9
BEFORE = 70e-9
FIRST_SWITCH = 75e-9
SWITCH_GAP = 10e-9
SETTLE = 60e-9
CHARGE_WINDOW = 80e-9
BASELINE_END = 100e-9


# arithmetic

def plate_steps(transitions, singles):
    """Top-node step of each plate for a rise of VREF.

    transitions[p] is the step of MSB plate p rising after the lower MSB plates have fallen, so a plate's
    own step is its transition plus the steps below it. singles[p] is the step of LSB plate p switched
    alone from the tracking pattern, in which plate 5 is high and falls.
    """
    steps = {}
    below = 0.0
    for plate in reversed(MSB):
        steps[plate] = transitions[plate] + below
        below += steps[plate]
    for plate in LSB:
        steps[plate] = -singles[plate] if plate in TRACKING_HIGH else singles[plate]
    return steps


def segment_weights(steps):
    """Mean weight of one MSB unit and weight of the whole LSB segment."""
    msb = sum(steps[plate] for plate in MSB) / MSB_UNITS
    lsb = sum(steps[plate] for plate in LSB)
    if msb <= 0 or lsb <= 0:
        raise ValueError(f"segment weights {msb:.4g} and {lsb:.4g} are not both positive")
    return msb, lsb


def weight_error(steps):
    """Boundary weight error e = 64 W_L / W_M - 63, in LSB."""
    msb, lsb = segment_weights(steps)
    return SEGMENT * lsb / msb - (SEGMENT - 1)


def lsb_node_cu(msb, lsb):
    """Capacitance from the LSB node to ground beside the bridge, array included, in Cu.

    W_L / W_M = 63 Ca / (Ca + C_L) solved for C_L.
    """
    if msb <= 0 or lsb <= 0:
        raise ValueError(f"segment weights {msb:.4g} and {lsb:.4g} are not both positive")
    return LSB_ARRAY_CU * BRIDGE_CU * msb / lsb - BRIDGE_CU


def node_error(node_cu):
    """Boundary weight error, in LSB, of an LSB node with node_cu to ground beside the bridge."""
    return SEGMENT * LSB_ARRAY_CU * BRIDGE_CU / (BRIDGE_CU + node_cu) - (SEGMENT - 1)


def node_units(netlist, node="lsbp", bridge="TOPP"):
    """MIM units with their top plate on the LSB node, the bridge left out, in the sar_dac subcircuit.

    These are the array, Cd2's fixed part and the trim bank, so the LSB node at full trim code less this
    count is Cp3 in Cu. The netlist may be the schematic or the extraction; m multiplies.
    """
    block = re.search(r"^\.subckt\s+sar_dac\b(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ValueError("the cell netlist has no sar_dac subcircuit")
    lines = re.sub(r"\n\+", " ", block[1]).splitlines()
    count = 0
    for line in lines:
        words = line.split()
        if len(words) < 4 or "sky130_fd_pr__cap_mim_m3_1" not in (word.lower() for word in words):
            continue
        top, bottom = words[1], words[2]
        if top.lower() != node.lower() or bottom.lower() == bridge.lower():
            continue
        copies = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
        if len(copies) > 1 or (copies and not copies[0].isdigit()):
            raise ValueError(f"unreadable multiplier in: {line.strip()}")
        count += int(copies[0]) if copies else 1
    if not count:
        raise ValueError(f"no MIM unit has its top plate on {node}")
    return count


def unit_ratio(steps):
    """Mean MSB unit over the 1 Cu plate's own step, which a trim code does not change."""
    return segment_weights(steps)[0] / steps[MSB[-1]]


def unit_capacitance(held, floating):
    """Cu from the same plate step with the top plate held at VCM and left floating.

    Each argument is (charge drawn from VREF, top-node step). The plate's charge differs between
    the two only through its own capacitor, so bottom-plate loads and gate charge cancel.
    """
    charge = held[0] - floating[0]
    swing = floating[1] - held[1]
    if swing <= 0 or charge <= 0:
        raise ValueError(f"unit capacitor: charge {charge:.4g} C over swing {swing:.4g} V is not positive")
    return charge / swing / UNIT_PLATE_CU


def bit_capacitances(by_code):
    """Capacitance that each trim bit adds to the LSB node, in Cu, from C_L at code 0 and at each 2^k."""
    missing = [code for code in [0] + [1 << bit for bit in range(TRIM_BITS)] if code not in by_code]
    if missing:
        raise ValueError(f"no LSB-node capacitance at trim codes {missing}")
    return [by_code[1 << bit] - by_code[0] for bit in range(TRIM_BITS)]


def bank_capacitance(bits, code):
    return sum(value for bit, value in enumerate(bits) if code >> bit & 1)


def largest_step(bits):
    """Largest change of C_L between neighbouring codes, carries included, as a magnitude."""
    return max(abs(bank_capacitance(bits, code + 1) - bank_capacitance(bits, code))
               for code in range((1 << len(bits)) - 1))


def reach(at_zero, bits):
    """How far Cd2 plus Cp3 reaches below and above 63 Cu, from code 0 and from the full code."""
    beside = at_zero - LSB_ARRAY_CU
    full = beside + bank_capacitance(bits, (1 << len(bits)) - 1)
    return LSB_ARRAY_CU - beside, full - LSB_ARRAY_CU


def top_node(steps, code, volts, vref):
    """Top-node offset from VCM at a trial code, for an input sampled on the MSB plates."""
    dac = sum(steps[plate] * ((code >> plate & 1) - (plate in TRACKING_HIGH)) for plate in PLATES)
    return dac - sum(steps[plate] for plate in MSB) * volts / vref


def convert(steps, volts, vref):
    """Noise-free SAR on the simulated weights. A positive top node clears the trial bit."""
    code = 0
    for plate in PLATES:
        trial = code | 1 << plate
        if top_node(steps, trial, volts, vref) <= 0:
            code = trial
    return code


# simulation

@dataclass
class Slot:
    name: str
    start: float
    high: tuple
    switches: list
    held: bool
    before: float
    after: float
    end: float


def slots(kinds):
    """The measurement slots of one run, back to back after the first reset.

    full holds the plate steps. Each MSB plate rises after the lower MSB plates have fallen one at a time,
    so the top node ends one unit step from VCM and its junctions add no error. Each LSB plate switches
    alone from the tracking pattern. bits holds plate 6 alone and the LSB segment from all low to all
    high, which swings the LSB node over the range that it sees at the segment boundary. pair holds
    the unit-capacitor pair.
    """
    plans = []
    for kind in kinds:
        if kind == "full":
            for index, plate in reversed(list(enumerate(MSB))):
                lower = MSB[index + 1:]
                plans.append((f"t{plate}", lower, [(low, 0) for low in lower] + [(plate, 1)], False, 0))
            for plate in LSB:
                plans.append((f"t{plate}", TRACKING_HIGH, [(plate, int(plate not in TRACKING_HIGH))], False, 0))
        elif kind == "bits":
            plans.append(("plate6", (), [(MSB[-1], 1)], False, 0))
            plans.append(("segment", TRACKING_HIGH,
                          [(plate, 0) for plate in TRACKING_HIGH] + [(plate, 1) for plate in LSB],
                          False, len(TRACKING_HIGH)))
        elif kind == "pair":
            plans += [(name, (), [(UNIT_PLATE, 1)], name == "held", 0) for name in PAIR_SLOTS]
        else:
            raise ValueError(f"no slots of kind {kind}")

    result = []
    start = SLOT_START
    for name, high, switches, held, mark in plans:
        timed = []
        time = start + FIRST_SWITCH
        before = start + BEFORE
        for order, (plate, value) in enumerate(switches):
            if mark and order == mark:
                time += SETTLE
                before = time - 5e-9
            timed.append((time, plate, value))
            time += SWITCH_GAP
        after = timed[-1][0] + SETTLE
        end = max(after, timed[0][0] + BASELINE_END if name in PAIR_SLOTS else 0) + 10e-9
        result.append(Slot(name, start, high, timed, held, before, after, end))
        start = end
    return result


def wave(changes, initial):
    """PWL text for a logic net from (time, level) changes."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    return " ".join(f"{time:.4e} {'{vdd}' if value else 0}" for time, value in points)


def stimulus(plan):
    """Gate waves of TS and every driver. All plates start low with the top plates reset."""
    ts = []
    upn = {plate: [] for plate in PLATES}
    dn = {plate: [] for plate in PLATES}
    level = {plate: 0 for plate in PLATES}

    def move(plate, value, time):
        if value == level[plate]:
            return
        level[plate] = value
        # break before make
        if value:
            dn[plate].append((time, 0))
            upn[plate].append((time + 1e-9, 0))
        else:
            upn[plate].append((time, 1))
            dn[plate].append((time + 1e-9, 1))

    for slot in plan:
        ts.append((slot.start, 1))
        for plate in PLATES:
            move(plate, int(plate in slot.high), slot.start + 5e-9)
        if not slot.held:
            ts.append((slot.start + RELEASE, 0))
        for time, plate, value in slot.switches:
            move(plate, value, time)
    waves = {"ts": wave(ts, 1)}
    for plate in PLATES:
        waves[f"upn{plate}"] = wave(upn[plate], 1)
        waves[f"dn{plate}"] = wave(dn[plate], 1)
    return waves


def measures(plan, code):
    lines = []
    for slot in plan:
        pair = slot.name in PAIR_SLOTS
        # weights are read against the n top node, whose leakage matches the p side's as it does at
        # the comparator, but the unit-capacitor pair needs the p top node alone
        node = "v(topp)" if pair else "top"
        lines.append(f"meas tran {slot.name}_before_{code} find {node} at={slot.before:.5e}")
        lines.append(f"meas tran {slot.name}_after_{code} find {node} at={slot.after:.5e}")
        if pair:
            begin = slot.switches[0][0]
            lines.append(f"meas tran {slot.name}_charge_{code} integ i(vrefs) from={begin:.5e} "
                         f"to={begin + CHARGE_WINDOW:.5e}")
            lines.append(f"meas tran {slot.name}_current_{code} avg i(vrefs) from={begin + CHARGE_WINDOW:.5e} "
                         f"to={begin + BASELINE_END:.5e}")
    return lines


def deck(codes, kinds):
    """One run of every code over the same slots, the unit-capacitor pair with the first code only."""
    plan = slots(kinds)
    bottom_p = " ".join(f"bp{plate}" for plate in PLATES)
    bottom_n = " ".join(f"bn{plate}" for plate in PLATES)
    # trtol=1 keeps the charge integral of the unit pair within 0.1 % of a 20 ps step
    lines = [f".include {spice.STANDARD_CELLS}",
             ".option reltol=1e-4" + (" trtol=1" if "pair" in kinds else ""),
             ".csparam supply={vdd}",
             "",
             "* bench sources",
             "vsupa vdda_src 0 {vdd}",
             "rsupa vdda_src vdda 1",
             "vsupd vddd_src 0 {vdd}",
             "rsupd vddd_src vddd 1",
             "vrefs vref_src 0 {vref}",
             "rrefs vref_src vref 10",
             *(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS)),
             "",
             "* gate drive through kit cells"]
    for net, points in stimulus(plan).items():
        lines += [f"v{net} {net}_src 0 pwl({points})",
                  f"r{net} {net}_src {net}_in 50",
                  f"xb{net} {net}_in 0 0 vddd vddd {net} sky130_fd_sc_hd__buf_2",
                  f"cw_{net} {net} 0 10f"]
    lines += ["",
              f"xdrv {' '.join(f'upn{p}' for p in PLATES)} {' '.join(f'dn{p}' for p in PLATES)}",
              f"+ {bottom_p} {bottom_n} vref vcm vdda 0 sar_drv",
              f"xdac {bottom_p} {bottom_n} topp topn vcm ts",
              "+ trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 sar_dac",
              "",
              ".control",
              "save v(topp) v(topn) i(vrefs)"]
    for index, code in enumerate(codes):
        used = plan if index == 0 else [slot for slot in plan if slot.name not in PAIR_SLOTS]
        for bit in range(TRIM_BITS):
            lines.append(f"alter vtrim{bit} dc = {'$&supply' if code >> bit & 1 else 0}")
        lines += [f"tran 2n {used[-1].end:.4e}", "let top = v(topp) - v(topn)",
                  *measures(used, code), "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def results(log, code, kinds):
    """Plate steps (full), the plate 6 and segment steps (bits) and Cu (pair) of one code."""
    plan = slots(kinds)
    names = [f"{slot.name}_{kind}_{code}" for slot in plan for kind in ("before", "after")]
    if "pair" in kinds:
        names += [f"{name}_{kind}_{code}" for name in PAIR_SLOTS for kind in ("charge", "current")]
    values = spice.measured(log, names)
    for name, value in values.items():
        if not math.isfinite(value):
            raise spice.SimulationError(f"{name} = {value} is not finite")

    def step(name):
        return values[f"{name}_after_{code}"] - values[f"{name}_before_{code}"]

    def pair(name):
        # vrefs delivers negative current; the baseline removes the divider's share
        charge = -(values[f"{name}_charge_{code}"] - values[f"{name}_current_{code}"] * CHARGE_WINDOW)
        return charge, step(name)

    found = {}
    if "full" in kinds:
        found["steps"] = plate_steps({plate: step(f"t{plate}") for plate in MSB},
                                     {plate: step(f"t{plate}") for plate in LSB})
    if "bits" in kinds:
        found["plate6"] = step("plate6")
        found["segment"] = step("segment")
    if "pair" in kinds:
        found["cu"] = unit_capacitance(pair("held"), pair("floating"))
    return found


def drivers(netlist):
    """The plate drivers from their schematic, where the cell netlist holds the DAC alone."""
    if re.search(r"^\.subckt\s+sar_drv\b", netlist, re.MULTILINE | re.IGNORECASE):
        return ""
    return f".include {spice.ROOT / 'spice' / 'sar_drv.spice'}\n"


def simulate(codes, kinds, folder, name, header):
    log = spice.run(drivers(spice.cell_netlist().read_text()) + deck(codes, kinds), folder, name, header)
    return {code: results(log, code, kinds if index == 0 else [kind for kind in kinds if kind != "pair"])
            for index, code in enumerate(codes)}


# production search

def tester_file(folder, name, steps, code, vref):
    inputs = trim.boundary_inputs(transition=TRANSITION)
    codes = [convert(steps, volts, vref) for volts in inputs]
    path = folder / f"{name}.codes"
    trim.write_code_file(path, trim.CodeFile(inputs, code, codes))
    return trim.read_code_file(path)


def search(by_code, folder, prefix, vref):
    files = [tester_file(folder, f"{prefix}{code}", by_code[code]["steps"], code, vref) for code in SEARCH_CODES]
    return trim.pick_trim(*files, transition=TRANSITION, bits=TRIM_BITS)


def main():
    folder = spice.work_folder()
    vref = float(spice.setting("SIGNOFF_VREF"))
    at_typical = spice.setting("SIGNOFF_CORNER") == "typical"
    header = spice.corner_header()
    typical = header if at_typical else spice.typical_header(folder)
    bit_codes = [0] + [1 << bit for bit in range(TRIM_BITS)]

    # weights at mid code, bits and the unit pair here, search codes at typical, one run at a time
    if at_typical:
        full = searched = simulate([MID_CODE, *SEARCH_CODES], ["full"], folder, "full", header)
    else:
        searched = simulate(list(SEARCH_CODES), ["full"], folder, "search_typical", typical)
        full = simulate([MID_CODE], ["full"], folder, "full", header)
    bits = simulate(bit_codes, ["bits"], folder, "bits", header)
    pair = simulate([MID_CODE], ["pair"], folder, "pair", header)

    # code chosen at typical and held
    chosen = search(searched, folder, "search", vref)
    runs = [(full, "chosen", header)] + ([] if at_typical else [(searched, "chosen_typical", typical)])
    for found, name, corner in runs:
        if chosen.code not in found:
            found.update(simulate([chosen.code], ["full"], folder, name, corner))

    # trim bank from the bit codes
    ratio = unit_ratio(full[MID_CODE]["steps"])
    node = {code: lsb_node_cu(value["plate6"] * ratio, value["segment"]) for code, value in bits.items()}
    capacitances = bit_capacitances(node)
    low, high = reach(node[0], capacitances)
    trimmed = weight_error(full[chosen.code]["steps"])
    units = node_units(spice.cell_netlist().read_text())
    at_full = node[0] + bank_capacitance(capacitances, (1 << TRIM_BITS) - 1)

    print(f"* search at typical, codes {SEARCH_CODES[0]} and {SEARCH_CODES[1]}: procedure "
          f"{chosen.error_first:+.4f} and {chosen.error_second:+.4f} LSB, weights "
          + " and ".join(f"{weight_error(searched[code]['steps']):+.4f}" for code in SEARCH_CODES) + " LSB")
    print(f"* trim bits, cu: {' '.join(f'{value:.4f}' for value in capacitances)}")
    ends = (0, MID_CODE, (1 << TRIM_BITS) - 1)
    errors = ", ".join(f"{node_error(node[0] + bank_capacitance(capacitances, code)):+.4f}" for code in ends)
    print(f"* error from the bank at trim codes {', '.join(map(str, ends))}: {errors} LSB")
    print(f"* lsb node at full trim code {at_full:.3f} cu beside the bridge, of which {units} are mim units")
    print(f"trim_code = {chosen.code}")
    print(f"unit_cap_ff = {pair[MID_CODE]['cu'] * 1e15:.4f}")
    print(f"untrimmed_error_lsb = {weight_error(full[MID_CODE]['steps']):.4f}")
    print(f"trimmed_error_lsb = {abs(trimmed):.4f}")
    print(f"trim_low_cu = {low:.4f}")
    print(f"trim_high_cu = {high:.4f}")
    print(f"trim_step_cu = {largest_step(capacitances):.4f}")
    print(f"cp3_cu = {at_full - units:.4f}")
    print(f"cp3_ff = {(at_full - units) * pair[MID_CODE]['cu'] * 1e15:.3f}")
    if not at_typical:
        print(f"held_code_drift_lsb = {trimmed - weight_error(searched[chosen.code]['steps']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, trim.CodeFileError, ValueError) as error:
        print(f"dac_trim failed: {error}", file=sys.stderr)
        sys.exit(1)
