import re
from dataclasses import dataclass
from pathlib import Path

from . import spice

PERIOD = 1e-6 / 13
FRAME = 13 * PERIOD
# the controller releases reset two clock falls after RST_N, so frame 0 starts at the third fall
FIRST_FALL = 3 * PERIOD
VREF = 1.2
LSB = VREF / 960
OUTPUTS = ["eoc"] + [f"dout{bit}" for bit in range(9, -1, -1)]


@dataclass
class Ripple:
    """A square wave in series with VDDA and VDDD, delayed by delay seconds from the first clock fall."""

    delay: float
    amplitude: float = 0.05
    frequency: float = 37e6


def input_wave(inputs):
    """PWL points for VIN: frame k's input is applied half a period after frame k-1 sampled, so it settles for 8 periods."""
    points = [(0.0, inputs[0])]
    for frame, volts in enumerate(inputs[1:], start=1):
        start = FIRST_FALL + (13 * (frame - 1) + 4.5) * PERIOD
        points += [(start, inputs[frame - 1]), (start + 1e-9, volts)]
    return " ".join(f"{time:.6e} {volts:.7f}" for time, volts in points)


def trim_sources(code):
    if not 0 <= code <= 127:
        raise ValueError(f"trim code {code} is outside 0..127")
    return "\n".join(f"vtrim{bit} TRIM{bit} 0 {'{vdd}' if code >> bit & 1 else 0}" for bit in range(7))


def supply_sources(ripple):
    lines = ["vsupa vdda_dc 0 {vdd}", "vsupd vddd_dc 0 {vdd}"]
    if ripple is None:
        lines += ["vripa vdda_dc vdda_src 0", "vripd vddd_dc vddd_src 0"]
    else:
        half = 0.5 / ripple.frequency
        start = PERIOD + ripple.delay
        for name in ("a", "d"):
            lines.append(f"vrip{name} vdd{name}_src vdd{name}_dc pulse({-ripple.amplitude / 2} {ripple.amplitude / 2} "
                         f"{start:.6e} 1n 1n {half - 1e-9:.6e} {2 * half:.6e})")
    lines += ["rsupa vdda_src VDDA 1", "rsupd vddd_src VDDD 1"]
    return "\n".join(lines)


def deck(inputs, trim_code, folder, name, ripple=None, table="codes.txt", probes=(), stop=None):
    """probes: (name, expression, seconds) triples, each measured once and printed as name = value.

    The run ends after the last EOC unless stop (seconds) is given.
    """
    stop = stop or FIRST_FALL + 13 * len(inputs) * PERIOD + 2 * PERIOD
    saved = [f"v({name})" for name in OUTPUTS] + sorted({node for _, expression, _ in probes for node in _nodes(expression)})
    expressions = list(dict.fromkeys(expression for _, expression, _ in probes))
    measures = "\n".join([f"let probe{index} = {expression}" for index, expression in enumerate(expressions)] +
                          [f"meas tran {name} find probe{expressions.index(expression)} at={seconds:.6e}"
                           for name, expression, seconds in probes])
    top = spice.top_level(folder, name)
    return f"""
.include {spice.STANDARD_CELLS}
.include {top}
.param vdd=1.8 vref=1.2
* the latch regenerates in well under one 1 ns step, and at the default reltol the step control
* lets it resolve the wrong way, so decks of the whole converter run at reltol=1e-4
.option klu reltol=1e-4

* bench sources
{supply_sources(ripple)}
vrefs vref_src 0 {{vref}}
rrefs vref_src VREF 10
vins vin_src 0 pwl({input_wave(inputs)})
rins vin_src VIN 50
vclk clk_src 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.6e} {PERIOD:.6e})
rclk clk_src CLK 50
* the top plates and LSB nodes start at VCM, where the reset before the run leaves them
.ic v(xadc.topp)={{vref/2}} v(xadc.topn)={{vref/2}} v(xadc.xdac.lsbp)={{vref/2}} v(xadc.xdac.lsbn)={{vref/2}}

* RST_N starts high and falls at 3 ns: d_cosim gives the controller no edge at time 0, so a reset held from time 0 would never reach it
vrst RST_N 0 pwl(0 {{vdd}} 2n {{vdd}} 3n 0 {0.75 * PERIOD:.6e} 0 {0.75 * PERIOD + 1e-9:.6e} {{vdd}})
{trim_sources(trim_code)}

xadc VIN VREF VDDA VDDD 0 CLK RST_N TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC sar_adc

* pin loads
{chr(10).join(f"cl{name} {name.upper()} 0 10f" for name in OUTPUTS)}

.control
set wr_singlescale
set wr_vecnames
save {" ".join(saved)}
tran 1n {stop:.6e}
{measures}
wrdata {table} {" ".join(f"v({name})" for name in OUTPUTS)}
.endc
"""


def _nodes(expression):
    return re.findall(r"v\([\w.]+\)", expression)


def convert(inputs, trim_code, folder, name, header=None, ripple=None, supply=None):
    """Convert each input once, in order, and return the codes. Any missing or unreadable code raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    table = f"{name}.codes.txt"
    spice.run(deck(inputs, trim_code, folder, name, ripple, table), folder, name, header)
    supply = supply if supply is not None else float(spice.setting("SIGNOFF_VDD"))
    codes = spice.read_codes(spice.read_table(folder / table), supply)
    if len(codes) != len(inputs):
        raise spice.SimulationError(f"{name}: {len(codes)} codes for {len(inputs)} inputs")
    return [code for _, code in codes]


def probe(inputs, trim_code, folder, name, probes, header=None, ripple=None):
    """Run until just after the last probe and return the probes' values, without waiting for a code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = max(seconds for _, _, seconds in probes) + 2e-9
    log = spice.run(deck(inputs, trim_code, folder, name, ripple, f"{name}.codes.txt", probes, stop), folder, name, header)
    return spice.measured(log, [probe_name for probe_name, _, _ in probes])
