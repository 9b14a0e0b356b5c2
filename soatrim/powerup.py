import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import converter, spice

# Supplies ramp together from 0 V in 10 us, faster than regulators usually soft-start. VCM then lags
# VREF furthest when they are up, so the times counted from supplies-up bound those of slower ramps.
RAMP = 10e-6
# RST_N stays low this long after the supplies are up; a longer hold only gives VCM more time
HOLD = 1e-6
PERIOD = converter.PERIOD
FRAME = converter.FRAME
LSB = converter.LSB
VCM_NODES = ["xadc.vcm", "xadc.topp", "xadc.topn", "xadc.xdac.lsbp", "xadc.xdac.lsbn"]
OUTPUTS = converter.OUTPUTS
# the sampling instant is read this long before TS falls, while the top plates still track
BEFORE_SAMPLING = 1e-9


class PowerUpError(ValueError):
    pass


@dataclass
class Timing:
    ramp: float
    hold: float
    release: float
    first_frame: float
    stop: float

    @property
    def supplies_up(self):
        return self.ramp


def timing(frames, ramp=RAMP, hold=HOLD):
    """Release RST_N a quarter period before a clock fall, at least hold after the supplies are up.

    The controller leaves reset two falls after the release, so frame 0 starts at the third fall.
    """
    if frames < 1:
        raise ValueError(f"{frames} frames")
    wanted = ramp + hold + PERIOD / 4
    count = math.ceil((wanted - converter.CLOCK_FALL) / PERIOD)
    fall = converter.CLOCK_FALL + count * PERIOD
    first_frame = fall + 2 * PERIOD
    return Timing(ramp, hold, fall - PERIOD / 4, first_frame, first_frame + frames * FRAME + 1.2 * PERIOD)


def trim_ties(code):
    if not 0 <= code <= 127:
        raise ValueError(f"trim code {code} is outside 0..127")
    return "\n".join(f"rtrim{bit} TRIM{bit} {'VDDD' if code >> bit & 1 else 0} 1k" for bit in range(7))


def deck(volts, trim_code, folder, name, plan, table):
    top = spice.top_level(folder, name)
    ramp = f"{plan.ramp:.6e}"
    release = plan.release
    written = [f"v({node})" for node in OUTPUTS + ["xadc.ts", "vref"] + VCM_NODES]
    return f"""
.include {spice.STANDARD_CELLS}
.include {top}
.option {converter.OPTIONS}

* supplies, reference and input from 0 V
* VIN rises with the supplies, because an input held above VDDA would forward-bias the sampling PMOS drains
vsupa vdda_src 0 pwl(0 0 {ramp} {{vdd}})
rsupa vdda_src VDDA 1
vsupd vddd_src 0 pwl(0 0 {ramp} {{vdd}})
rsupd vddd_src VDDD 1
vrefs vref_src 0 pwl(0 0 {ramp} {{vref}})
rrefs vref_src VREF 10
vins vin_src 0 pwl(0 0 {ramp} {volts:.7f})
rins vin_src VIN 50

* host clock on VDDD
vclk clk_src 0 pulse(0 {{vdd}} {converter.CLOCK_RISE:.6e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.6e} {PERIOD:.6e})
xclkdrv clk_src 0 0 VDDD VDDD CLK sky130_fd_sc_hd__clkbuf_2

* RST_N reaches only the controller's model, whose d_cosim needs a falling edge after time 0,
* so the pin is pulsed high for 0.1 ns before it is held low
vrst rst_src 0 pwl(0 0 0.1n {{vdd}} 0.2n {{vdd}} 0.3n 0 {release:.6e} 0 {release + 1e-9:.6e} {{vdd}})
rrst rst_src RST_N 50
{trim_ties(trim_code)}

xadc VIN VREF VDDA VDDD 0 CLK RST_N TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC sar_adc

* pin loads
{chr(10).join(f"cl{name} {name.upper()} 0 10f" for name in OUTPUTS)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(written)}
tran 1n {plan.stop:.6e}
wrdata {table} {" ".join(written)}
.endc
"""


def sampling_instants(table, supply, after):
    """BEFORE_SAMPLING ahead of each fall of TS after `after` seconds, where a frame samples its input."""
    time = table.get("time")
    ts = table.get("v(xadc.ts)")
    if time is None or ts is None:
        raise spice.SimulationError("the table has no time or v(xadc.ts) column")
    level = supply / 2
    high = ts > level
    instants = []
    for index in numpy.flatnonzero(high[:-1] & ~high[1:]) + 1:
        start, end = time[index - 1], time[index]
        crossing = start + (ts[index - 1] - level) / (ts[index - 1] - ts[index]) * (end - start)
        if crossing > after:
            instants.append(float(crossing - BEFORE_SAMPLING))
    return instants


def tracking_errors(table, node, instants):
    """Node less VREF/2 wherever the arrays track: every time point before the first sampling instant, then at each instant."""
    time = table["time"]
    column = table.get(f"v({node})")
    if column is None:
        raise spice.SimulationError(f"the table has no v({node}) column")
    if not instants:
        raise spice.SimulationError("the run holds no sampling instant")
    if instants[-1] > time[-1]:
        raise spice.SimulationError("the run ends before its last sampling instant")
    error = column - table["v(vref)"] / 2
    before = time < instants[0]
    times = numpy.concatenate([time[before], instants])
    errors = numpy.concatenate([error[before], numpy.interp(instants, time, error)])
    return times, errors


def settling_time(times, errors, tolerance):
    """The first point from which every later error lies within tolerance; one outside at the end never settled."""
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if tolerance <= 0:
        raise PowerUpError(f"a tolerance of {tolerance} cannot be met")
    if times.ndim != 1 or times.shape != errors.shape or len(times) < 2:
        raise PowerUpError(f"{len(times)} times for {len(errors)} errors")
    if not (numpy.all(numpy.isfinite(times)) and numpy.all(numpy.isfinite(errors))):
        raise PowerUpError("a time or error is not a finite number")
    if numpy.any(numpy.diff(times) <= 0):
        raise PowerUpError("the times do not increase")
    outside = numpy.flatnonzero(numpy.abs(errors) > tolerance)
    if not len(outside):
        return float(times[0])
    if outside[-1] == len(times) - 1:
        raise PowerUpError(f"still {errors[-1] * 1e3:+.3f} mV off at {times[-1] * 1e6:.3f} us, "
                           f"outside {tolerance * 1e3:.3f} mV")
    return float(times[outside[-1] + 1])


def steady_codes(codes, count):
    """The codes of the last count frames: one code, or two adjacent ones where the input sits on a transition."""
    if count < 1:
        raise PowerUpError(f"{count} frames cannot set a steady code")
    if len(codes) <= count:
        raise PowerUpError(f"{len(codes)} codes leave no frame before the last {count}")
    found = sorted(set(codes[-count:]))
    if found[-1] - found[0] > 1:
        raise PowerUpError(f"the last {count} codes spread over {found[0]} to {found[-1]}: "
                           f"{' '.join(str(code) for code in codes[-count:])}")
    return found


def first_right(codes, steady):
    """Index of the first frame whose code is a steady one, and of the frame from which every code is."""
    matches = [index for index, code in enumerate(codes) if code in steady]
    if not matches:
        raise PowerUpError(f"no frame gave code {' or '.join(str(code) for code in steady)}")
    wrong = [index for index, code in enumerate(codes) if code not in steady]
    return matches[0], (wrong[-1] + 1 if wrong else 0)


@dataclass
class PowerUp:
    plan: Timing
    codes: list
    eoc: list
    instants: list
    settled: dict
    vcm_at_frames: list
    cpu: float


def check_start(log):
    """The run must start from the operating point at zero supplies, not from a transient op that ngspice falls back to."""
    if "Initial Transient Solution" not in log:
        raise spice.SimulationError("the log shows no initial transient solution")
    if re.search(r"transient op started", log, re.IGNORECASE):
        raise spice.SimulationError("the operating point at zero supplies failed and a transient op stood in")


def frame_codes(table, supply, plan, instants):
    """Codes of the frames after the release, each published after its own sampling instant and before the next."""
    published = [(time, code) for time, code in spice.read_codes(table, supply) if time > plan.release]
    if len(published) != len(instants):
        raise spice.SimulationError(f"{len(published)} codes for {len(instants)} sampling instants")
    following = instants[1:] + [plan.stop]
    for (time, _), instant, after in zip(published, instants, following):
        if not instant < time < after:
            raise spice.SimulationError(f"the code published at {time * 1e6:.3f} us belongs to no frame")
    return [time for time, _ in published], [code for _, code in published]


def power_up(volts, trim_code, folder, name, frames, supply, tolerance=LSB):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = timing(frames)
    table = f"{name}.table.txt"
    log, cpu = spice.timed_run(deck(volts, trim_code, folder, name, plan, table), folder, name)
    check_start(log)
    data = spice.read_table(folder / table)
    instants = sampling_instants(data, supply, plan.release)
    if len(instants) != frames:
        raise spice.SimulationError(f"{len(instants)} sampling instants for {frames} frames")
    eoc, codes = frame_codes(data, supply, plan, instants)
    settled = {node: settling_time(*tracking_errors(data, node, instants), tolerance) for node in VCM_NODES}
    vcm = numpy.interp(instants, data["time"], data["v(xadc.vcm)"] - data["v(vref)"] / 2)
    # a table of 100 us holds about 100 MB, so only a failed run keeps its own
    (folder / table).unlink()
    return PowerUp(plan, codes, eoc, instants, settled, [float(value) for value in vcm], cpu)


def netlist_views(path, cells):
    """Whether signoff gave each cell extracted or as its schematic, from the netlist's comment lines."""
    views = {}
    for line in Path(path).read_text().splitlines():
        found = re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip())
        if found and found[1] in cells:
            views[found[1]] = "extracted" if found[2] else "schematic"
    missing = [cell for cell in cells if cell not in views]
    if missing:
        raise spice.SimulationError(f"the netlist names no view of {', '.join(missing)}")
    return views


# result table: key, unit, and whether the worst over corners is the largest value or the largest magnitude
ROWS = [
    ("vcm_settled_from_supplies", "us", "max"),
    ("vcm_settled_from_release", "us", "max"),
    ("topp_settled_from_supplies", "us", "max"),
    ("topn_settled_from_supplies", "us", "max"),
    ("lsbp_settled_from_supplies", "us", "max"),
    ("lsbn_settled_from_supplies", "us", "max"),
    ("first_right_frame", "frame", "max"),
    ("first_right_from_supplies", "us", "max"),
    ("first_right_from_release", "us", "max"),
    ("right_from_frame", "frame", "max"),
    ("steady_code_low", "code", None),
    ("steady_code_high", "code", None),
    ("vcm_error_at_first_right", "mV", "magnitude"),
    ("ngspice_cpu", "s", None),
]
TITLE = re.compile(r"# Power-up at (\w+)")


def figures(run, steady_frames):
    """The table's figures of one run, in the order of ROWS."""
    steady = steady_codes(run.codes, steady_frames)
    first, stays = first_right(run.codes, steady)
    up = run.plan.supplies_up
    settled = {node.split(".")[-1]: seconds for node, seconds in run.settled.items()}
    values = {
        "vcm_settled_from_supplies": (settled["vcm"] - up) * 1e6,
        "vcm_settled_from_release": (settled["vcm"] - run.plan.release) * 1e6,
        "first_right_frame": first,
        "first_right_from_supplies": (run.eoc[first] - up) * 1e6,
        "first_right_from_release": (run.eoc[first] - run.plan.release) * 1e6,
        "right_from_frame": stays,
        "steady_code_low": steady[0],
        "steady_code_high": steady[-1],
        "vcm_error_at_first_right": run.vcm_at_frames[first] * 1e3,
        "ngspice_cpu": run.cpu,
    }
    for node in ("topp", "topn", "lsbp", "lsbn"):
        values[f"{node}_settled_from_supplies"] = (settled[node] - up) * 1e6
    return [values[key] for key, _, _ in ROWS]


def _cell(value, unit):
    return str(int(value)) if unit in ("frame", "code") else f"{value:.3f}" if unit != "s" else f"{value:.0f}"


def write_table(path, corner, inputs, columns, notes):
    """inputs: volts of each column; columns: the figures of each input in the order of ROWS."""
    lines = [f"# Power-up at {corner}", ""] + notes + [""]
    lines.append("| Figure | Unit | " + " | ".join(f"{volts:.6f} V" for volts in inputs) + " |")
    lines.append("|---|---|" + "---|" * len(inputs))
    for row, (key, unit, _) in enumerate(ROWS):
        lines.append(f"| {key} | {unit} | " + " | ".join(_cell(column[row], unit) for column in columns) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


class TableError(ValueError):
    pass


def read_table(path):
    """(corner, inputs, {key: [value of each input]}) from a table that write_table wrote; anything else raises."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    lines = path.read_text().splitlines()
    title = TITLE.fullmatch(lines[0].strip()) if lines else None
    if not title:
        raise TableError(f"{path} does not begin with its corner's title")
    rows = [line.strip() for line in lines if line.strip().startswith("|")]
    if len(rows) != len(ROWS) + 2:
        raise TableError(f"{path} holds {len(rows) - 2} rows, not {len(ROWS)}")
    head = [cell.strip() for cell in rows[0].strip("|").split("|")]
    if head[:2] != ["Figure", "Unit"] or len(head) < 3:
        raise TableError(f"{path}: unexpected header {rows[0]}")
    try:
        inputs = [float(cell.removesuffix(" V")) for cell in head[2:]]
    except ValueError:
        raise TableError(f"{path}: unreadable input in {rows[0]}") from None
    values = {}
    for line, (key, unit, _) in zip(rows[2:], ROWS):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if cells[:2] != [key, unit] or len(cells) != len(head):
            raise TableError(f"{path}: expected row {key} in {unit} with {len(inputs)} values, found {line}")
        try:
            values[key] = [float(cell) for cell in cells[2:]]
        except ValueError:
            raise TableError(f"{path}: unreadable number in {line}") from None
        if not all(math.isfinite(value) for value in values[key]):
            raise TableError(f"{path}: a value of {key} is not finite")
        if unit in ("frame", "code") and not all(value == int(value) for value in values[key]):
            raise TableError(f"{path}: {key} is not a whole number in {line}")
    return title[1], inputs, values


def worst(values, rule):
    """The worst of one figure over corners: the largest value, or the value of largest magnitude with its sign."""
    if not values:
        raise TableError("no values to judge")
    if rule == "max":
        return max(values)
    if rule == "magnitude":
        return max(values, key=abs)
    raise ValueError(f"unknown rule {rule}")


def summary(paths):
    """One table of every corner's figures, each input on its own rows, with the worst over corners."""
    tables = [read_table(path) for path in paths]
    corners = [corner for corner, _, _ in tables]
    if len(set(corners)) != len(corners):
        raise TableError(f"a corner appears twice: {', '.join(corners)}")
    inputs = tables[0][1]
    for corner, other, _ in tables[1:]:
        if other != inputs:
            raise TableError(f"{corner} converted other inputs than {corners[0]}")
    lines = ["| Figure | Unit | Input | " + " | ".join(corners) + " | Worst |",
             "|---|---|---|" + "---|" * (len(corners) + 1)]
    for key, unit, rule in ROWS:
        for column, volts in enumerate(inputs):
            values = [table[key][column] for _, _, table in tables]
            worst_cell = _cell(worst(values, rule), unit) if rule else ""
            lines.append(f"| {key} | {unit} | {volts:.6f} V | " + " | ".join(_cell(value, unit) for value in values) +
                         f" | {worst_cell} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if not arguments:
        print("usage: python3 -m soatrim.powerup TABLE...", file=sys.stderr)
        return 2
    try:
        text = summary(arguments)
    except TableError as error:
        print(f"powerup summary failed: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
