#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import spice

DELAY_DECK = Path(__file__).resolve().parent / "comp_delay.sp"
# Above about 55 mV the trial before each measured strobe decides the same way as that strobe, so out
# makes no edge to time. The sweep stops at 50 mV for that reason.
INPUTS_MV = (0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
POLARITIES = ("pos", "neg")
# each run lands within this fraction of its aim, as the linear fit of the first two runs predicts
INPUT_TOLERANCE = 0.03
# out must switch within the strobe's high half of 38.5 ns
LONGEST_NS = 38.0
UNSET = 1e9


def circuit(text):
    """The testbench of comp_delay.sp up to its control section, without the copies of cells and conditions.

    The command's own header and cell netlist supply the corner, vdd, vref and the drawn blocks.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == ".control"]
    if not starts:
        raise ValueError("comp_delay.sp has no control section")
    kept = []
    cells = False
    for line in lines[1:starts[0]]:
        words = line.split()
        if words[:1] == [".include"] and "sky130_fd_sc_hd.spice" in line:
            kept.append(f".include {spice.STANDARD_CELLS}")
            cells = True
        elif words[:1] == [".include"] and words[1].startswith("../spice/"):
            continue
        elif re.match(r"\.param\s+(vdd|vref)\s*=", line.strip()):
            # the corner header sets both, and a later .param would override it
            raise ValueError("comp_delay.sp sets vdd or vref itself")
        else:
            kept.append(line)
    if not cells:
        raise ValueError("comp_delay.sp no longer has the standard-cell include")
    for name in ("vinpos", "vinneg", "xcomp", "xdac", "vclk"):
        if not any(re.search(rf"^(\.param\s.*)?\b{name}\b", line) for line in kept):
            raise ValueError(f"comp_delay.sp no longer holds {name}")
    return "\n".join(kept)


def control(inputs_mv):
    """comp_delay's two calibration runs, then one run for each input with the strobe and out measures."""
    lines = [".control",
             "set num_threads=1",
             "save v(topp) v(topn) v(clk) v(out) v(vdda) v(vin_src)",
             "let period = 76.923e-9",
             "let tpos = 4.5*period - 0.25e-9",
             "let tneg = 9.5*period - 0.25e-9",
             "let tsample_pos = 2*period",
             "let tsample_neg = 7*period",
             "let step = 2e-3",
             "",
             "* top-plate difference against input, from two runs",
             "tran 0.1n 768n",
             "let dtop = v(topp) - v(topn)",
             f"let first_pos = {UNSET}",
             f"let first_neg = {UNSET}",
             f"let vp = {UNSET}",
             f"let vn = {UNSET}",
             "meas tran first_pos find dtop at=$&tpos",
             "meas tran first_neg find dtop at=$&tneg",
             "meas tran vp find v(vin_src) at=$&tsample_pos",
             "meas tran vn find v(vin_src) at=$&tsample_neg",
             "print first_pos first_neg vp vn",
             "set pos0 = \"$&first_pos\"",
             "set neg0 = \"$&first_neg\"",
             "set vp1 = \"$&vp\"",
             "set vn1 = \"$&vn\"",
             "let vp2 = vp + step",
             "let vn2 = vn + step",
             "alterparam vinpos = $&vp2",
             "alterparam vinneg = $&vn2",
             "reset",
             "tran 0.1n 768n",
             "let dtop = v(topp) - v(topn)",
             f"let second_pos = {UNSET}",
             f"let second_neg = {UNSET}",
             "meas tran second_pos find dtop at=$&tpos",
             "meas tran second_neg find dtop at=$&tneg",
             "print second_pos second_neg",
             "let slope_pos = (second_pos - $pos0)/step",
             "let slope_neg = (second_neg - $neg0)/step",
             "set pos_slope = \"$&slope_pos\"",
             "set neg_slope = \"$&slope_neg\""]
    for index, millivolts in enumerate(inputs_mv):
        lines += ["",
                  f"* {millivolts:g} mV",
                  f"let vp3 = $vp1 + ({millivolts * 1e-3:.6e} - $pos0)/$pos_slope",
                  f"let vn3 = $vn1 + ({-millivolts * 1e-3:.6e} - $neg0)/$neg_slope",
                  "alterparam vinpos = $&vp3",
                  "alterparam vinneg = $&vn3",
                  "reset",
                  "tran 0.1n 768n",
                  "let half = v(vdda)[0]/2",
                  "let dtop = v(topp) - v(topn)",
                  "let window_pos = 4.5*period - 2e-9",
                  "let window_neg = 9.5*period - 2e-9",
                  "let at_a_pos = 4*period - 1e-9",
                  "let at_a_neg = 9*period - 1e-9",
                  "let at_b_pos = 5*period - 1e-9",
                  "let at_b_neg = 10*period - 1.5e-9"]
        names = [f"{kind}_{polarity}_{index}" for kind in ("input", "before", "after", "tclk", "tout")
                 for polarity in POLARITIES]
        lines += [f"let {name} = {UNSET}" for name in names]
        lines += [f"meas tran input_pos_{index} find dtop at=$&tpos",
                  f"meas tran input_neg_{index} find dtop at=$&tneg",
                  f"meas tran before_pos_{index} find v(out) at=$&at_a_pos",
                  f"meas tran before_neg_{index} find v(out) at=$&at_a_neg",
                  f"meas tran after_pos_{index} find v(out) at=$&at_b_pos",
                  f"meas tran after_neg_{index} find v(out) at=$&at_b_neg",
                  f"meas tran tclk_pos_{index} when v(clk)=$&half rise=1 td=$&window_pos",
                  f"meas tran tclk_neg_{index} when v(clk)=$&half rise=1 td=$&window_neg",
                  # a strobe decided against its input makes no edge, and its measure would void the run
                  f"if after_pos_{index} gt half",
                  f"  meas tran tout_pos_{index} when v(out)=$&half rise=1 td=$&window_pos",
                  "end",
                  f"if after_neg_{index} lt half",
                  f"  meas tran tout_neg_{index} when v(out)=$&half fall=1 td=$&window_neg",
                  "end",
                  f"let supply_{index} = 2*half",
                  f"print {' '.join(names)} supply_{index}"]
    lines.append(".endc")
    return "\n".join(lines)


def deck(text, inputs_mv=INPUTS_MV):
    return f"{circuit(text)}\n\n{control(inputs_mv)}"


def value(log, name):
    """The value that the last print of name shows; meas prints it first and print repeats it."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise ValueError(f"the log holds no value of {name}")
    try:
        number = float(found[-1])
    except ValueError:
        raise ValueError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(number) or abs(number) >= UNSET / 10:
        raise ValueError(f"{name} was not measured")
    return number


def decisions(log, inputs_mv=INPUTS_MV):
    """Decision times in ns by polarity, as (input in mV, time) pairs in the order of inputs_mv.

    The time is None where out stayed at the other rail, so the strobe decided against its input. A run
    whose input missed its aim, whose previous strobe did not decide the opposite way, or whose out
    reached the right rail without an edge inside the strobe is refused.
    """
    found = {polarity: [] for polarity in POLARITIES}
    for index, millivolts in enumerate(inputs_mv):
        supply = value(log, f"supply_{index}")
        if not 1.0 < supply < 2.5:
            raise ValueError(f"supply_{index} = {supply} V is not a supply")
        for polarity in POLARITIES:
            rising = polarity == "pos"
            measured = value(log, f"input_{polarity}_{index}") * 1e3
            aim = millivolts if rising else -millivolts
            if abs(measured - aim) > INPUT_TOLERANCE * millivolts:
                raise ValueError(f"the {polarity} input of run {index} is {measured:.4f} mV, not {aim:g} mV")

            # out stands at the other rail after the previous strobe
            before = value(log, f"before_{polarity}_{index}") / supply
            if (before > 0.1) if rising else (before < 0.9):
                raise ValueError(f"out stood at {before:.2f} of the supply before the {polarity} strobe "
                                 f"of run {index}, not at the other rail")
            after = value(log, f"after_{polarity}_{index}") / supply
            if 0.1 < after < 0.9:
                raise ValueError(f"out stood at {after:.2f} of the supply after the {polarity} strobe of run {index}")
            if (after < 0.5) == rising:
                found[polarity].append((abs(measured), None))
                continue

            time = (value(log, f"tout_{polarity}_{index}") - value(log, f"tclk_{polarity}_{index}")) * 1e9
            if not 0 < time < LONGEST_NS:
                raise ValueError(f"out switched {time:.3f} ns after the {polarity} strobe of run {index}")
            found[polarity].append((abs(measured), time))
    return found


def worse_at(found, millivolts):
    """The longer of the two polarities' decision times at an input, as run; both must have decided right."""
    times = []
    for polarity in POLARITIES:
        for measured, time in found[polarity]:
            if abs(measured - millivolts) <= INPUT_TOLERANCE * millivolts:
                if time is None:
                    raise ValueError(f"the {polarity} strobe at {millivolts:g} mV decided against its input")
                times.append(time)
    if len(times) != len(POLARITIES):
        raise ValueError(f"{millivolts:g} mV was not run at both polarities")
    return max(times)


def wrong(found):
    """Inputs in mV, signed, at which the strobe decided against its input."""
    return [(measured if polarity == "pos" else -measured)
            for polarity in POLARITIES for measured, time in found[polarity] if time is None]


def write_table(found, path):
    lines = ["polarity input_mv decision_ns"]
    lines += [f"{polarity} {measured:.5f} {'wrong' if time is None else f'{time:.4f}'}"
              for polarity in POLARITIES for measured, time in found[polarity]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """decisions.txt back into polarities and (input, time) pairs."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["polarity", "input_mv", "decision_ns"]:
        raise ValueError(f"{path} does not start with its column names")
    found = {polarity: [] for polarity in POLARITIES}
    for line in lines[1:]:
        words = line.split()
        try:
            if len(words) != 3 or words[0] not in found:
                raise ValueError
            measured = float(words[1])
            time = None if words[2] == "wrong" else float(words[2])
        except ValueError:
            raise ValueError(f"{path}: unreadable line {line!r}") from None
        if not (math.isfinite(measured) and measured > 0 and (time is None or 0 < time < LONGEST_NS)):
            raise ValueError(f"{path}: unreadable line {line!r}")
        found[words[0]].append((measured, time))
    if any(all(time is None for _, time in pairs) for pairs in found.values()):
        raise ValueError(f"{path} holds no decided input of a polarity")
    return found


def main():
    folder = spice.work_folder()
    log = spice.run(deck(DELAY_DECK.read_text()), folder, "decision")
    found = decisions(log)
    write_table(found, folder / "decisions.txt")
    for polarity in POLARITIES:
        print(f"* {polarity} input:time " + " ".join(
            f"{measured:.4f}:{'wrong' if time is None else f'{time:.3f}'}" for measured, time in found[polarity])
            + " mV:ns")
    against = wrong(found)
    if against:
        print("* decided against the input at " + ", ".join(f"{value:+.4f}" for value in against) + " mV")
    print(f"wrong_decisions = {len(against)}")
    print(f"largest_wrong_mv = {max((abs(value) for value in against), default=0.0):.4f}")
    print(f"decision_1mv_ns = {worse_at(found, 1.0):.4f}")
    print(f"decision_largest_ns = {worse_at(found, INPUTS_MV[-1]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"comp_decision failed: {error}", file=sys.stderr)
        sys.exit(1)
