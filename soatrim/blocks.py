import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy

from . import spice

PERIOD = 1e-6 / 13
# inputs change 2 ns after a clock fall, as the controller's lines do
INPUT_DELAY = 2e-9
INPUT_EDGE = 1e-9
# decisions are read well after the slowest latch resolves and well before the clock falls
READ_DELAY = 25e-9
REFERENCE_COMMON_MODE = 0.6

# comparator inputs: the DAC top node of about 24 Cu (0.54 pF) behind a small resistance
SOURCE_RESISTANCE = 50
TOP_NODE_UNITS = 24

# Ramps of one step per strobe: step and half span in volts, whether the tight step control below
# applies, and whether every read strobe follows a strobe LEAD below the ramp. Each ramp is centred
# on the flip of the one before, whose half step plus one step of its own it covers. A strobe costs
# a few tenths of a CPU second for each comparator, so these ramps take 52 strobes besides the
# settling ones, where a coarse ramp of 1 mV steps over 30 mV each way and a fine one of 0.05 mV
# steps would take 122.
RAMPS = ((4e-3, 28e-3, False, False), (0.5e-3, 2.5e-3, True, False), (0.05e-3, 0.3e-3, True, True))
# A decision moves the next threshold. At slow_cold the nominal comparator needed 0.2 mV more after
# calling TOPP higher than after calling it lower, so a plain fine ramp alternated above its first
# flip. In the last ramp every read strobe therefore follows a decision that TOPP is lower.
LEAD = 2e-3
# a strobe at the first level of each ramp, not read, so that every ramp starts after a decision
# at its own common mode and the latch has left the state of the operating point
SETTLE_STROBES = 1

# With the default truncation tolerance the threshold of a mismatched comparator moved by up to
# 0.3 mV with the ramp around it, and a fine ramp could flip more than once. trtol=1 gave the
# thresholds of reltol=1e-5 and of a 0.1 ns step limit on one draw at a third of their cost, and
# those of trtol=0.3 to within one fine step on nine comparators at typical.
OFFSET_OPTIONS = "klu reltol=1e-4 chgtol=3e-14"
TIGHT_OPTIONS = "klu reltol=1e-4 chgtol=3e-14 trtol=1"
OFFSET_MAX_STEP = 1e-9

SAMPLER_STEP = 5e-3
# Levels are held 60 ns, as in sample_tau. After 20 ns the slow tail of the jump onto 0.8 V still
# lengthened tau by 2 % at slow_cold, after 60 ns by 0.15 % against a 100 ns hold.
SAMPLER_HOLD = 60e-9
SAMPLER_EDGE = 0.1e-9
# Every PWL point is a breakpoint, so extra points hold the step to SAMPLER_FINE for SAMPLER_WINDOW
# after each measured step, where the 1/e point lies; elsewhere the step may grow to SAMPLER_COARSE.
SAMPLER_FINE = 0.01e-9
SAMPLER_WINDOW = 1e-9
SAMPLER_COARSE = 1e-9
# VDDA at its ripple trough
SAMPLER_DROOP = 0.025
SAMPLER_PLATES = ("bp9", "bp6")


@dataclass
class Offsets:
    """Decision thresholds of sar_comp, each the TOPP - TOPN (V) above which the comparator calls TOPP
    higher, after a decision that TOPP is lower.

    nominal and each row of draws hold one threshold for each of common_modes. offset and slope are the
    threshold at 0.6 V and its slope against common mode (V/V); spreads are sample standard deviations
    over the draws.
    """

    common_modes: list
    nominal: list
    draws: list
    nominal_offset: float
    nominal_slope: float
    offset: list
    slope: list
    offset_spread: float
    slope_spread: float
    seed: int


def comparator_noise(folder, header):
    """Input-referred rms noise of sar_comp (V), from .noise over the preamp integration time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return noise_from_log(spice.run(NOISE_DECK, folder, "comp_noise", header))


def noise_from_log(log):
    """The noise (V) that the noise deck printed, with its integration time in range."""
    values = spice.measured(log, ["integration_ns", "noise_uv"])
    if not 0.05 < values["integration_ns"] < 20:
        raise spice.SimulationError(f"integration time {values['integration_ns']} ns is out of range")
    if not 0 < values["noise_uv"] < 1e4:
        raise spice.SimulationError(f"noise {values['noise_uv']} uV is out of range")
    return values["noise_uv"] * 1e-6


NOISE_DECK = f"""
.include {spice.STANDARD_CELLS}
.param tc={PERIOD:.6e}
.param rhold=1e12 vhold=0.5

* supplies
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vdd}}

* inputs 1 mV apart at half the reference
vinp inp_src 0 dc {{vref/2+0.5m}} ac 1
vinn inn_src 0 dc {{vref/2-0.5m}}
rinp inp_src inp 50
rinn inn_src inn 50

* clock through the kit clock buffer; its dc level holds the strobe high in the noise run
vclk clk_src 0 dc {{vdd}} pulse(0 {{vdd}} {{0.5*tc-0.25n}} 0.5n 0.5n {{0.5*tc-0.5n}} {{tc}})
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2

xcomp inp inn clk out vdda 0 sar_comp
xload out 0 0 vddd vddd dout sky130_fd_sc_hd__buf_1
cw_clk clk 0 20f
cw_out out 0 5f

* preamp holds, open in the transient and closed in the noise run
* the output is the difference of the two drain currents, 1 V per mA
vholdp holdp 0 {{vhold}}
vholdn holdn 0 {{vhold}}
rholdp xcomp.dp holdp {{rhold}}
rholdn xcomp.dn holdn {{rhold}}
rholdt xcomp.idle 0 {{rhold}}
hsensep sensep 0 vholdp 1k
hsensen noise_out sensep vholdn -1k

.control
set num_threads=1
save v(xcomp.dp) v(xcomp.dn) v(xcomp.lp) v(xcomp.ln) v(xcomp.idle) v(vdda) i(vholdp) i(vholdn)

* integration time of the second strobe
let window = {1.5 * PERIOD - 1e-9:.6e}
tran 0.01n 160n
let threshold = 0.1*v(vdda)[0]
let ramp = (v(xcomp.dp) + v(xcomp.dn))/2
let gap = abs(v(xcomp.lp) - v(xcomp.ln))
let tstart = 1e9
let tend = 1e9
let ramp_end = 1e9
meas tran tstart when ramp=0.02 rise=1 td=$&window
meas tran tend when gap=$&threshold rise=1 td=$&window
meas tran ramp_end find ramp at=$&tend
if tstart gt 1e8 or tend gt 1e8 or ramp_end gt 1e8
  echo "comparator noise error: the preamp ramp or the latch decision was not found"
  quit 1
end
let integration_ns = (tend - tstart)*1e9
let fstop = 1/(2*(tend - tstart))
let vmid = ramp_end/2
set fstop_hz = "$&fstop"
* the sweep starts five decades below 1/(2 T), so its last point lands there
let fstart = fstop/1e5
set fstart_hz = "$&fstart"
print integration_ns

* noise at the middle of the ramp with the tail on
alterparam rhold = 1
alterparam vhold = $&vmid
reset
op
let preamp_p = i(vholdp)
let preamp_n = i(vholdn)
let tail_gate = v(xcomp.idle)
if preamp_p lt 1e-6 or preamp_n lt 1e-6 or tail_gate gt 0.1
  echo "comparator noise error: the preamp is not conducting in the noise run"
  quit 1
end
noise v(noise_out) vinp dec 50 $fstart_hz $fstop_hz
setplot noise2
let noise_uv = 1e9
let noise_uv = inoise_total*1e6
if noise_uv gt 1e8
  echo "comparator noise error: the noise run gave no total"
  quit 1
end
print noise_uv
.endc
"""


def comparator_offsets(folder, header, common_modes=(0.5, 0.6, 0.7), draws=32, seed=7):
    """Thresholds of the nominal comparator and of draws mismatch draws, see Offsets.

    A strobed threshold costs about a third of a CPU second a strobe for each comparator, so only the
    nominal comparator's threshold at the reference common mode is strobed. Its change with common mode,
    and every draw, come from the preamp held at its operating point (preamp_thresholds), which leaves
    out the latch's own offset and the decision's memory.
    """
    common_modes = [float(volts) for volts in common_modes]
    if not any(math.isclose(volts, REFERENCE_COMMON_MODE) for volts in common_modes):
        raise ValueError(f"the common modes must include {REFERENCE_COMMON_MODE} V")
    if draws < 2:
        raise ValueError("the spread needs at least two draws")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(header).read_text()
    nominal_header = folder / "nominal_header.spice"
    nominal_header.write_text(with_mismatch(text, None))
    drawn_header = folder / "mismatch_header.spice"
    drawn_header.write_text(with_mismatch(text, seed))

    strobed = comparator_thresholds(folder, "comp_offset_nominal", nominal_header, 1, [REFERENCE_COMMON_MODE])[0][0]
    held = preamp_thresholds(folder, "comp_offset_held", nominal_header, 1, common_modes)[0]
    drawn = preamp_thresholds(folder, "comp_offset_draws", drawn_header, draws, common_modes)

    # the held preamp's thresholds, moved to meet the strobed one at the reference common mode
    reference = [math.isclose(volts, REFERENCE_COMMON_MODE) for volts in common_modes].index(True)
    nominal = [value - held[reference] + strobed for value in held]
    return summary(common_modes, nominal, drawn, seed)


def summary(common_modes, nominal, drawn, seed):
    """Offsets from the thresholds of the nominal comparator and of each draw at common_modes."""
    matches = [math.isclose(volts, REFERENCE_COMMON_MODE) for volts in common_modes]
    if matches.count(True) != 1:
        raise ValueError(f"the common modes must hold {REFERENCE_COMMON_MODE} V once")
    if any(len(row) != len(common_modes) for row in [nominal] + list(drawn)):
        raise ValueError("every comparator needs one threshold for each common mode")
    reference = matches.index(True)
    offsets = [row[reference] for row in drawn]
    slopes = [slope(common_modes, row) for row in drawn]
    return Offsets(common_modes=list(common_modes), nominal=list(nominal), draws=[list(row) for row in drawn],
                   nominal_offset=nominal[reference], nominal_slope=slope(common_modes, nominal),
                   offset=offsets, slope=slopes, offset_spread=spread(offsets), slope_spread=spread(slopes),
                   seed=seed)


# preamp held as in the noise run, in the middle of its integration ramp
PREAMP_HOLD = 0.5
PREAMP_STEP = 2e-3


def preamp_deck(count, common_modes):
    """count comparators on one pair of inputs, each preamp held at PREAMP_HOLD with its tail on.

    At each common mode the inputs sit PREAMP_STEP apart either way, and each comparator prints the
    difference of its two drain currents.
    """
    lines = [f".include {spice.STANDARD_CELLS}",
             "vdda vdda 0 {vdd}",
             "vddd vddd 0 {vdd}",
             "vinp inp 0 {vref/2}",
             "vinn inn 0 {vref/2}",
             "* strobe held high through the kit clock buffer",
             "vclk clk_in 0 {vdd}",
             "xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2",
             f"vhold hold 0 {PREAMP_HOLD}"]
    for index in range(count):
        lines += [f"xcomp{index} inp inn clk out{index} vdda 0 sar_comp",
                  f"xload{index} out{index} 0 0 vddd vddd dout{index} sky130_fd_sc_hd__buf_1",
                  f"vheldp{index} hold heldp{index} 0",
                  f"vheldn{index} hold heldn{index} 0",
                  f"rholdp{index} xcomp{index}.dp heldp{index} 1",
                  f"rholdn{index} xcomp{index}.dn heldn{index} 1",
                  f"rholdt{index} xcomp{index}.idle 0 1"]
    lines += [".control", "set num_threads=1"]
    for mode, volts in enumerate(common_modes):
        for side, difference in (("low", -PREAMP_STEP), ("high", PREAMP_STEP)):
            lines += [f"alter vinp dc = {volts + difference / 2:.6f}",
                      f"alter vinn dc = {volts - difference / 2:.6f}",
                      "op"]
            lines += [f"let gap{index}_{mode}_{side} = i(vheldp{index}) - i(vheldn{index})" for index in range(count)]
            lines += [f"print gap{index}_{mode}_{side}" for index in range(count)]
            lines.append("destroy all")
    lines.append(".endc")
    return "\n".join(lines)


def balance(low, high, step=PREAMP_STEP):
    """Input difference at which the drain currents cross, from their gaps at -step and +step."""
    if not (math.isfinite(low) and math.isfinite(high)) or low == high:
        raise ValueError(f"drain-current gaps {low} and {high} give no crossing")
    crossing = -step + 2 * step * low / (low - high)
    if abs(crossing) > 10 * step:
        raise ValueError(f"the crossing at {crossing * 1e3:.2f} mV lies far outside the +-{step * 1e3:.0f} mV steps")
    return crossing


def preamp_thresholds(folder, name, header, count, common_modes):
    """Thresholds (V) of count held preamps at each common mode, one deck and one op each way."""
    log = spice.run(preamp_deck(count, common_modes), folder, name, header)
    names = [f"gap{index}_{mode}_{side}" for index in range(count) for mode in range(len(common_modes))
             for side in ("low", "high")]
    gaps = spice.measured(log, names)
    return [[balance(gaps[f"gap{index}_{mode}_low"], gaps[f"gap{index}_{mode}_high"])
             for mode in range(len(common_modes))] for index in range(count)]


def with_mismatch(text, seed):
    """The corner header with device mismatch off (seed None) or on with a fixed seed."""
    switch = re.compile(r"^\s*\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.MULTILINE | re.IGNORECASE)
    if len(switch.findall(text)) != 1:
        raise spice.SimulationError("the corner header does not set MC_MM_SWITCH exactly once")
    text = switch.sub(f".param MC_MM_SWITCH={0 if seed is None else 1}", text)
    text = re.sub(r"^\s*\.option\s+seed\s*=.*$\n?", "", text, flags=re.MULTILINE | re.IGNORECASE)
    if seed is not None:
        text = text.rstrip("\n") + f"\n.option seed={int(seed)}\n"
    return text


def comparator_thresholds(folder, name, header, count, common_modes):
    """Thresholds (V) of count comparators at each common mode, from RAMPS in turn."""
    centres = [[0.0] * len(common_modes) for _ in range(count)]
    for stage, (step, span, tight, led) in enumerate(RAMPS):
        last = stage == len(RAMPS) - 1
        ramps = [[ramp(centre, span, step) for centre in row] for row in centres]
        options = TIGHT_OPTIONS if tight else OFFSET_OPTIONS
        decided = run_ramps(folder, f"{name}_{stage + 1}", header, ramps, common_modes, options, led)
        centres = [[first_flip(levels, found, single=last) for levels, found in zip(rows, found_rows)]
                   for rows, found_rows in zip(ramps, decided)]
    return centres


def ramp(centre, span, step):
    count = int(round(span / step))
    return [centre + k * step for k in range(-count, count + 1)]


def strobe_plan(ramps, led=False):
    """(levels, reads) for one comparator's ramps in order: the level of TOPP - TOPN at every strobe, and
    for every ramp the indices of the strobes whose decisions are read. led puts a strobe LEAD below
    the ramp before each read strobe."""
    levels = []
    reads = []
    for values in ramps:
        levels += [values[0]] * SETTLE_STROBES
        read = []
        for value in values:
            if led:
                levels.append(values[0] - LEAD)
            read.append(len(levels))
            levels.append(value)
        reads.append(read)
    return levels, reads


def input_wave(levels):
    """PWL points of one input: level k is applied before strobe k, which rises at (k + 0.5) periods."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        start = k * PERIOD + INPUT_DELAY
        points += [(start, levels[k - 1]), (start + INPUT_EDGE, levels[k])]
    return " ".join(f"{time:.6e} {volts:.8f}" for time, volts in points)


def read_instant(strobe):
    return (strobe + 0.5) * PERIOD + READ_DELAY


def run_ramps(folder, name, header, ramps, common_modes, options=OFFSET_OPTIONS, led=False):
    """One comparator for each row of ramps, whose ramps it meets at common_modes in turn.

    Returns the decisions of every ramp of every row, True where the comparator called TOPP higher.
    """
    plans = [strobe_plan(rows, led) for rows in ramps]
    strobes = len(plans[0][0])
    table = f"{name}.txt"
    (Path(folder) / table).unlink(missing_ok=True)
    spice.run(ramp_deck(ramps, common_modes, options, table, led), folder, name, header)

    data = spice.read_table(Path(folder) / table)
    found = []
    for index, (_, reads) in enumerate(plans):
        decided = decisions(data, f"v(out{index})", [read_instant(strobe) for strobe in range(strobes)])
        found.append([[decided[strobe] for strobe in read] for read in reads])
    return found


def ramp_deck(ramps, common_modes, options, table, led=False):
    """Deck body for run_ramps, which writes OUT of every comparator and VDDA to table."""
    plans = [strobe_plan(rows, led) for rows in ramps]
    strobes = len(plans[0][0])
    if any(len(levels) != strobes for levels, _ in plans):
        raise ValueError("every comparator of one deck needs the same number of strobes")
    commons = []
    for index, volts in enumerate(common_modes):
        commons += [volts] * len(strobe_plan([ramps[0][index]], led)[0])

    lines = [f".include {spice.STANDARD_CELLS}", f".option {options}", "",
             "* supplies", "vdda vdda 0 {vdd}", "vddd vddd 0 {vdd}", "",
             "* clock through the kit clock buffer, then for each comparator the strobe gate, held open,",
             "* and its clock buffer, as in the top level",
             f"vclk clk_src 0 pulse(0 {{vdd}} {0.5 * PERIOD - 0.25e-9:.6e} 0.5n 0.5n "
             f"{0.5 * PERIOD - 0.5e-9:.6e} {PERIOD:.6e})",
             "rclk clk_src clk_in 50",
             "xclkbuf clk_in 0 0 vddd vddd clkb sky130_fd_sc_hd__clkbuf_2",
             "cw_clkb clkb 0 10f"]
    for index, (levels, _) in enumerate(plans):
        positive = input_wave([common + level / 2 for common, level in zip(commons, levels)])
        negative = input_wave([common - level / 2 for common, level in zip(commons, levels)])
        lines += ["", f"* comparator {index}",
                  f"xcgate{index} clkb vddd 0 0 vddd vddd clkg{index} sky130_fd_sc_hd__and2_1",
                  f"xcbuf{index} clkg{index} 0 0 vddd vddd clk{index} sky130_fd_sc_hd__clkbuf_2",
                  f"cw_clkg{index} clkg{index} 0 2f",
                  f"cw_clk{index} clk{index} 0 20f",
                  f"vp{index} p{index}_src 0 pwl({positive})",
                  f"vn{index} n{index}_src 0 pwl({negative})",
                  f"rp{index} p{index}_src topp{index} {SOURCE_RESISTANCE}",
                  f"rn{index} n{index}_src topn{index} {SOURCE_RESISTANCE}",
                  f"xcp{index} topp{index} 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m={TOP_NODE_UNITS}",
                  f"xcn{index} topn{index} 0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m={TOP_NODE_UNITS}",
                  f"xcomp{index} topp{index} topn{index} clk{index} out{index} vdda 0 sar_comp",
                  f"xload{index} out{index} 0 0 vddd vddd dout{index} sky130_fd_sc_hd__buf_1",
                  f"cw_out{index} out{index} 0 5f"]
    columns = ["v(vdda)"] + [f"v(out{index})" for index in range(len(plans))]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(columns)}",
              f"tran 1n {strobes * PERIOD:.6e} 0 {OFFSET_MAX_STEP:.3e}",
              f"wrdata {table} {' '.join(columns)}", ".endc"]
    return "\n".join(lines)


def decisions(table, column, instants):
    """The comparator's decision at each instant, True where OUT is high (TOPP called higher than TOPN).

    OUT must be within a tenth of VDDA of a rail at every instant.
    """
    time = table.get("time")
    out = table.get(column)
    supply = table.get("v(vdda)")
    if time is None or out is None or supply is None:
        raise spice.SimulationError(f"the table has no time, v(vdda) or {column} column")
    if instants[-1] > time[-1]:
        raise spice.SimulationError(f"the run ends at {time[-1]:.4e} s, before the last decision")
    levels = numpy.interp(instants, time, out)
    rails = numpy.interp(instants, time, supply)
    found = []
    for instant, level, rail in zip(instants, levels, rails):
        if 0.1 * rail < level < 0.9 * rail:
            raise spice.SimulationError(f"{column} reads {level:.3f} V at {instant * 1e9:.1f} ns, between the rails")
        found.append(bool(level > rail / 2))
    return found


def first_flip(levels, found, single):
    """Threshold of a rising ramp: the midpoint of the first step at which TOPP is called higher.

    The ramp must start with TOPP called lower and end with it called higher. single refuses a ramp
    whose decisions change more than once.
    """
    if len(levels) != len(found) or len(levels) < 2:
        raise ValueError("a ramp needs as many decisions as levels, two at least")
    if any(b <= a for a, b in zip(levels, levels[1:])):
        raise ValueError("the ramp does not rise")
    if found[0]:
        raise spice.SimulationError(f"the threshold lies below the ramp's start at {levels[0] * 1e3:.3f} mV")
    if not found[-1]:
        raise spice.SimulationError(f"the threshold lies above the ramp's end at {levels[-1] * 1e3:.3f} mV")
    changes = [k for k in range(1, len(found)) if found[k] != found[k - 1]]
    if single and len(changes) > 1:
        steps = ", ".join(f"{levels[k] * 1e3:.3f}" for k in changes)
        raise spice.SimulationError(f"the decisions change {len(changes)} times, at {steps} mV")
    k = changes[0]
    return 0.5 * (levels[k - 1] + levels[k])


def slope(common_modes, thresholds):
    """Least-squares slope of the threshold against common mode (V/V)."""
    x = numpy.asarray(common_modes, dtype=float)
    y = numpy.asarray(thresholds, dtype=float)
    if x.shape != y.shape or len(set(x.tolist())) < 2:
        raise ValueError("a slope needs thresholds at two common modes at least")
    if not numpy.all(numpy.isfinite(y)):
        raise ValueError("a threshold is not a number")
    return float(numpy.polyfit(x, y, 1)[0])


def spread(values):
    """Sample standard deviation."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("a spread needs two finite values at least")
    return float(numpy.std(values, ddof=1))


def sampler_tau(folder, header, inputs=(0.0, 0.3, 0.6, 0.9, 1.2)):
    """Tracking time constant (s) of the 8 Cu and the 1 Cu plate at each input, keyed by plate (bp9, bp6)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = [float(volts) for volts in inputs]
    wave, starts = sampler_wave(inputs)
    stop = starts[-1] + SAMPLER_HOLD
    table = "sampler_tau.txt"
    columns = [f"v({plate})" for plate in SAMPLER_PLATES]
    body = f"""
.param droop={SAMPLER_DROOP}

* supplies, with VDDA at its ripple trough
vsupa vdda 0 {{vdd-droop}}
vrefs vref_src 0 {{vref}}
rrefs vref_src vref 10

* a 5 mV step onto each input
vins vin_src 0 pwl({wave})
rins vin_src vin 50

* sampling phase: gates closed, top plates at VCM, MSB drivers off
vsb sb 0 {{vdd}}
vts ts 0 {{vdd}}
vup up 0 {{vdd}}
vdn dn 0 0
vdn5 dn5 0 {{vdd}}
vtrim trim6 0 {{vdd}}
vtrimoff trimoff 0 0

xsample vin bp9 bp8 bp7 bp6 sb vdda 0 sar_sample
xdrv up up up up up up up up up up dn dn dn dn dn5 dn5 dn5 dn5 dn5 dn5
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vcm vdda 0 sar_drv
xdac bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 topp topn vcm ts
+ trim6 trimoff trimoff trimoff trimoff trimoff trimoff vdda 0 sar_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(columns)}
tran {SAMPLER_FINE:.3e} {stop:.6e} 0 {SAMPLER_COARSE:.3e}
wrdata {table} {' '.join(columns)}
.endc
"""
    (folder / table).unlink(missing_ok=True)
    spice.run(body, folder, "sampler_tau", header)
    return plate_taus(spice.read_table(folder / table), starts, inputs)


def sampler_wave(inputs):
    """PWL points of VIN and the start of each measured step: every input is approached from
    SAMPLER_STEP below, held, then stepped onto and held again."""
    starts = [(2 * k + 1) * SAMPLER_HOLD for k in range(len(inputs))]
    points = [(0.0, inputs[0] - SAMPLER_STEP)]
    for k, (volts, start) in enumerate(zip(inputs, starts)):
        if k:
            jump = start - SAMPLER_HOLD
            points += [(jump, inputs[k - 1]), (jump + SAMPLER_EDGE, volts - SAMPLER_STEP)]
        for j in range(int(round(SAMPLER_WINDOW / SAMPLER_FINE)) + 1):
            rise = min(j * SAMPLER_FINE / SAMPLER_EDGE, 1.0)
            points.append((start + j * SAMPLER_FINE, volts - SAMPLER_STEP * (1 - rise)))
    return " ".join(f"{time:.8e} {volts:.6f}" for time, volts in points), starts


def plate_taus(table, starts, inputs):
    """Time constants of each plate in SAMPLER_PLATES for the steps at starts onto inputs."""
    taus = {}
    for plate in SAMPLER_PLATES:
        column = f"v({plate})"
        if "time" not in table or column not in table:
            raise spice.SimulationError(f"the table has no time or {column} column")
        taus[plate] = [time_constant(table["time"], table[column], start, volts, SAMPLER_STEP)
                       for start, volts in zip(starts, inputs)]
        if max(taus[plate]) > SAMPLER_WINDOW:
            raise spice.SimulationError(f"{plate} takes {max(taus[plate]) * 1e9:.3f} ns, beyond the finely stepped "
                                        f"{SAMPLER_WINDOW * 1e9:.1f} ns after each step")
    return taus


def time_constant(time, plate, start, level, step):
    """Time from start until plate, stepping up by step onto level, is within step/e of level.

    The plate must sit within a tenth of the step of its starting level at start, and reach the 1/e point
    before the end of the table.
    """
    time = numpy.asarray(time, dtype=float)
    plate = numpy.asarray(plate, dtype=float)
    if len(time) < 2 or time[0] > start or time[-1] <= start:
        raise spice.SimulationError(f"the table does not span the step at {start * 1e9:.3f} ns")
    before = numpy.interp(start, time, plate)
    if abs(before - (level - step)) > 0.1 * step:
        raise spice.SimulationError(f"the plate sits at {before:.5f} V before the step onto {level:.3f} V")
    target = level - step / math.e
    after = numpy.flatnonzero((time > start) & (plate >= target))
    if not len(after):
        raise spice.SimulationError(f"the plate never reaches 1/e of the step onto {level:.3f} V")
    k = after[0]
    crossing = time[k - 1] + (target - plate[k - 1]) * (time[k] - time[k - 1]) / (plate[k] - plate[k - 1])
    if crossing < start:
        raise spice.SimulationError(f"the plate is past 1/e of the step onto {level:.3f} V at the step")
    return float(crossing - start)
