import math
import re
from dataclasses import dataclass

from . import spice, trim

MSB = (9, 8, 7, 6)
LSB = (5, 4, 3, 2, 1, 0)
PLATES = MSB + LSB
MSB_UNITS = 15
LSB_ARRAY_CU = 63
BRIDGE_CU = 2
SEGMENT = 64
TRIM_BITS = 7
# codes on both sides of the bank's major carries, where the bits may not add as they do alone
CARRIES = ((31, 32), (63, 64), (95, 96))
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


def bank_codes():
    """Trim codes of the bits run: code 0, each bit alone and both sides of every major carry."""
    return sorted({0, *(1 << bit for bit in range(TRIM_BITS)), *(code for pair in CARRIES for code in pair)})


def carry_steps(by_code):
    """Measured change of C_L across each major carry, from C_L at the codes on both sides, as a magnitude."""
    missing = [code for pair in CARRIES for code in pair if code not in by_code]
    if missing:
        raise ValueError(f"no LSB-node capacitance at trim codes {missing}")
    return {pair: abs(by_code[pair[1]] - by_code[pair[0]]) for pair in CARRIES}


def trim_step(bits, by_code):
    """Largest trim step: the steps summed from the bits alone and the carries measured as they are."""
    return max(largest_step(bits), *carry_steps(by_code).values())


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
        # a 10 ns bound on the step, where the plates only settle, moved no weight error by more than 0.0002 LSB
        lines += [f"tran 2n {used[-1].end:.4e} 0 10n", "let top = v(topp) - v(topn)",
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
    inputs = trim.boundary_inputs(transition=TRANSITION, ramp=trim.RAMP_INPUTS)
    codes = [convert(steps, volts, vref) for volts in inputs]
    path = folder / f"{name}.codes"
    trim.write_code_file(path, trim.CodeFile(inputs, code, codes))
    return trim.read_code_file(path)


def search(by_code, folder, prefix, vref):
    files = [tester_file(folder, f"{prefix}{code}", by_code[code]["steps"], code, vref) for code in SEARCH_CODES]
    return trim.pick_trim(*files, transition=TRANSITION, bits=TRIM_BITS)


# small-signal capacitances

AC_FREQUENCY = 1e6
# below the VCM divider's corner, where its resistance and not the decoupling carries the current
DIVIDER_FREQUENCY = 1e3
EXCITATIONS = ("msb", "lsb", "vcm")


def capacitance_deck(codes):
    """Capacitances of the array at rest, top plates open, every plate held low by its driver.

    Three excitations at each trim code: 1 V on the MSB top node with the LSB node held, 1 V on the LSB node
    with the MSB top node held, and 1 A into VCM. Zero-volt sources between the drivers and the plates
    carry each plate's coupling current.
    """
    lines = ["* bench sources",
             "vsupa vdda 0 {vdd}",
             "vrefs vref 0 {vref}",
             "vbias bias 0 {vref/2}",
             "vgate gate 0 {vdd}",
             "vts ts 0 0",
             *(f"vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS)),
             "",
             "* plates low through their drivers, each through an ammeter",
             f"xdrv {' '.join(['gate'] * 20)}",
             f"+ {' '.join(f'bd{plate}' for plate in PLATES)} {' '.join(f'bn{plate}' for plate in PLATES)}"
             " vref vcm vdda 0 sar_drv",
             *(f"vbp{plate} bd{plate} bp{plate} 0" for plate in PLATES),
             f"xdac {' '.join(f'bp{plate}' for plate in PLATES)} {' '.join(f'bn{plate}' for plate in PLATES)}",
             "+ topp topn vcm ts trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdda 0 sar_dac",
             "",
             "* top nodes held at VCM's level, the N one only at DC",
             "vmsb topp bias 0 ac 0",
             "vlsb xdac.lsbp bias 0 ac 0",
             "rtopn topn bias 1e12",
             "ivcm 0 vcm 0 ac 0",
             "",
             ".control"]
    omega = f"{2 * math.pi * AC_FREQUENCY:.10e}"
    for code in codes:
        for bit in range(TRIM_BITS):
            lines.append(f"alter vtrim{bit} dc = {'$&supply' if code >> bit & 1 else 0}")
        for excitation in EXCITATIONS:
            for source, name in (("vmsb", "msb"), ("vlsb", "lsb"), ("ivcm", "vcm")):
                lines.append(f"alter @{source}[acmag] = {1 if name == excitation else 0}")
            if excitation == "vcm":
                lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                          f"let vcm_c_{code} = imag(1/v(vcm))/{omega}",
                          f"print vcm_c_{code}",
                          "destroy all",
                          f"ac lin 1 {DIVIDER_FREQUENCY:g} {DIVIDER_FREQUENCY:g}",
                          f"let vcm_r_{code} = 1/real(1/v(vcm))",
                          f"print vcm_r_{code}",
                          "destroy all"]
                continue
            held = "lsb" if excitation == "msb" else "msb"
            lines += [f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
                      f"let {excitation}_node_{code} = -imag(i(v{excitation}))/{omega}",
                      f"let {excitation}_bridge_{code} = imag(i(v{held}))/{omega}",
                      *(f"let {excitation}_plate{plate}_{code} = -imag(i(vbp{plate}))/{omega}" for plate in PLATES),
                      f"print {excitation}_node_{code} {excitation}_bridge_{code} "
                      + " ".join(f"{excitation}_plate{plate}_{code}" for plate in PLATES),
                      "destroy all"]
    lines.append(".endc")
    return "\n".join([".csparam supply={vdd}", *lines])


def read_capacitances(log, codes):
    """Per trim code: each plate's coupling to both nodes, the bridge, both node totals and VCM's decoupling."""
    found = {}
    for code in codes:
        names = [f"{excitation}_{kind}_{code}" for excitation in ("msb", "lsb") for kind in ("node", "bridge")]
        names += [f"{excitation}_plate{plate}_{code}" for excitation in ("msb", "lsb") for plate in PLATES]
        names += [f"vcm_c_{code}", f"vcm_r_{code}"]
        values = spice.measured(log, names)
        for name, value in values.items():
            if not math.isfinite(value):
                raise spice.SimulationError(f"{name} = {value} is not finite")
        bridges = values[f"msb_bridge_{code}"], values[f"lsb_bridge_{code}"]
        # the bridge is read from both sides, which must agree
        if min(bridges) <= 0 or abs(bridges[0] - bridges[1]) > 1e-3 * max(bridges):
            raise spice.SimulationError(f"the bridge reads {bridges[0]:.4e} and {bridges[1]:.4e} F from its two sides")
        entry = {"to_msb": {plate: values[f"msb_plate{plate}_{code}"] for plate in PLATES},
                 "to_lsb": {plate: values[f"lsb_plate{plate}_{code}"] for plate in PLATES},
                 "bridge": bridges[1], "msb_node": values[f"msb_node_{code}"],
                 "lsb_node": values[f"lsb_node_{code}"], "vcm_capacitance": values[f"vcm_c_{code}"],
                 "vcm_resistance": values[f"vcm_r_{code}"]}
        for name in ("msb_node", "lsb_node", "vcm_capacitance", "vcm_resistance"):
            if entry[name] <= 0:
                raise spice.SimulationError(f"{name} at trim code {code} reads {entry[name]:.4e}, not positive")
        for side in ("to_msb", "to_lsb"):
            # a plate coupling of less than -1 aF is a sign slip, not a parasitic
            if min(entry[side].values()) < -1e-18:
                raise spice.SimulationError(f"a plate coupling {side} at trim code {code} is negative")
            entry[side] = {plate: max(value, 0.0) for plate, value in entry[side].items()}
        found[code] = entry
    return found


def unit_geometry(netlist):
    """Width and length of the MIM units on the LSB node."""
    sizes = set()
    for line in re.sub(r"\n\+", " ", netlist).splitlines():
        words = line.split()
        if len(words) > 3 and words[1].lower() == "lsbp" and "sky130_fd_pr__cap_mim_m3_1" in (word.lower() for word in words):
            keys = dict(word.lower().split("=", 1) for word in words if "=" in word)
            sizes.add((keys.get("w"), keys.get("l")))
    if len(sizes) != 1 or None in next(iter(sizes)):
        raise ValueError(f"the LSB node's MIM units are not of one size: {sorted(sizes, key=str)}")
    width, length = next(iter(sizes))
    return float(width), float(length)


def unit_deck(count, width, length):
    """count separate units, each drawn anew by the kit's mismatch model, each on its own ammeter."""
    omega = f"{2 * math.pi * AC_FREQUENCY:.10e}"
    lines = ["vbottom bottom 0 0 ac 1"]
    for index in range(count):
        lines += [f"xunit{index} top{index} bottom sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}",
                  f"vunit{index} top{index} 0 0"]
    lines += [".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    lines += [f"let unit{index} = imag(i(vunit{index}))/{omega}" for index in range(count)]
    lines += [f"print unit{index}" for index in range(count)]
    lines.append(".endc")
    return "\n".join(lines)


def unit_spread(log, count):
    """Mean and relative sample standard deviation of the units."""
    values = list(spice.measured(log, [f"unit{index}" for index in range(count)]).values())
    if count < 2 or min(values) <= 0:
        raise spice.SimulationError("the unit draws are fewer than two or not all positive")
    mean = sum(values) / count
    spread = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, spread / mean
