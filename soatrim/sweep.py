import re
from pathlib import Path

from . import converter, spice
from .converter import CLOCK_FALL, CLOCK_RISE, PERIOD

# frame 0 starts at the first clock fall, with the blocks already in the tracking state
FRAME_START = CLOCK_FALL
SAMPLING = FRAME_START + 2 * PERIOD
DECISION = FRAME_START + 3.5 * PERIOD - 1e-9
STOP = DECISION + 2e-9
RIPPLE_LEAD = 100e-9
EDGE = 0.5e-9

# At the converter's reltol=3e-4 this deck moved the clean case by 23 uV and quiet delays by up to 0.1 mV
# against 1e-4, enough to reorder the worst delays, so it runs at 1e-4.
OPTIONS = "klu reltol=1e-4"

# In the converter deck a line reaches VDD/2 1.66 ns after the CLK source starts to fall: 0.48 ns to CLKB,
# 10 ps in the bridge, 1 ns in d_cosim and half of the 0.3 ns ramp. The sources start early enough that TS,
# SB and the plate lines reach the blocks within 25 ps of that deck at typical. A ripple edge within 1 ns of
# TS or SB moves the MSB decision by tenths of a mV.
LINE_START_FALL = 1.38e-9
LINE_START_RISE = 1.355e-9

FRONT_PORTS = ["l_ts", "l_sb", "cen"] + [f"l_upn{plate}" for plate in range(9, -1, -1)] + \
    [f"l_dn{plate}" for plate in range(9, -1, -1)]


def front_end(text):
    """spice/sar_adc.spice without the controller: the kit cells' inputs (l_ts, l_sb, cen, l_upn*, l_dn*) become ports."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    body = []
    found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "sar_adc":
            found = True
            ports = [word for word in words[2:] if word != "RST_N" and not re.fullmatch(r"DOUT\d|EOC", word)]
            body.append(" ".join([".subckt sar_front"] + ports + FRONT_PORTS))
        elif words[0].lower() == ".ends":
            body.append(".ends sar_front")
        elif words[0][0].lower() == "a" or words[0].lower() == ".model":
            continue
        else:
            body.append(line)
    if not found or ".ends sar_front" not in body:
        raise spice.SimulationError("spice/sar_adc.spice holds no subcircuit sar_adc")
    nets = {word for line in body[1:] if not line.startswith("*") for word in line.split()[1:]}
    missing = [port for port in FRONT_PORTS if port not in nets]
    if missing:
        raise spice.SimulationError(f"spice/sar_adc.spice does not use {', '.join(missing)}")

    # a controller line that the sweep does not drive would float
    driven = {net for line in lines if line.lower().startswith("a") and line.split()[-1] == "sar_adc_out"
              for net in re.findall(r"\[([^\]]*)\]", line)[-1].split()}
    if not driven:
        raise spice.SimulationError("spice/sar_adc.spice holds no sar_adc_out bridge")
    floating = sorted(net for net in driven & nets if net not in FRONT_PORTS)
    if floating:
        raise spice.SimulationError(f"the sweep does not drive the controller lines {', '.join(floating)}")
    return "\n".join(body)


def line_sources():
    """Tracking pattern until frame 0, TS falling at fall 2, SB at rise 3, the MSB trial and the strobe enable at fall 3."""
    fall = [FRAME_START + edge * PERIOD + LINE_START_FALL for edge in range(4)]
    rise3 = FRAME_START + 2.5 * PERIOD + LINE_START_RISE
    levels = {"l_ts": (1, fall[2]), "l_sb": (1, rise3), "cen": (0, fall[3])}
    for plate in range(10):
        up = plate == 5
        trial = plate == 9
        levels[f"l_upn{plate}"] = (0 if up else 1, fall[3] if up != trial else None)
        driven = plate < 5
        levels[f"l_dn{plate}"] = (1 if driven else 0, fall[3] if driven != (not trial) else None)
    lines = []
    for net in FRONT_PORTS:
        level, change = levels[net]
        start, end = ("{vdd}", "0") if level else ("0", "{vdd}")
        if change is None:
            lines.append(f"v{net} {net}_src 0 {start}")
        else:
            lines.append(f"v{net} {net}_src 0 pwl(0 {start} {change:.6e} {start} {change + EDGE:.6e} {end})")
        lines.append(f"r{net} {net}_src {net} 50")
    return "\n".join(lines)


def ripple_start(delay, frequency):
    """First edge of the ripple, moved by whole ripple periods so it keeps its phase to frame 0 of the converter deck."""
    period = 1 / frequency
    start = FRAME_START + (CLOCK_FALL - converter.FIRST_FALL) + delay
    shifts = -(start // period)
    start += shifts * period
    if SAMPLING - start < RIPPLE_LEAD:
        raise ValueError(f"the ripple starts {(SAMPLING - start) * 1e9:.1f} ns before sampling")
    return start


def pulse(amplitude, start, frequency):
    half = 0.5 / frequency
    return f"{-amplitude / 2} {amplitude / 2} {start:.6e} 1n 1n {half - 1e-9:.6e} {2 * half:.6e}"


def case_name(index):
    return f"case{index:02d}"


def deck(first_input, trim_code, delays, wave=converter.Ripple):
    """One deck that runs the clean case and then every delay in turn, each from the same start state."""
    cases = []
    for index, delay in enumerate([None, *delays]):
        ripple = wave(0.0 if delay is None else delay)
        amplitude = 0.0 if delay is None else ripple.amplitude
        values = pulse(amplitude, ripple_start(ripple.delay, ripple.frequency), ripple.frequency)
        cases.append(f"alter @vripa[pulse] = [ {values} ]\n"
                     f"alter @vripd[pulse] = [ {values} ]\n"
                     f"tran 1n {STOP:.6e}\n"
                     f"let top = v(xadc.topp)-v(xadc.topn)\n"
                     f"meas tran {case_name(index)} find top at={DECISION:.6e}\n"
                     f"destroy all")
    front = front_end((spice.ROOT / "spice/sar_adc.spice").read_text())
    idle = pulse(0.0, 0.0, wave(0.0).frequency)
    return f"""
.include {spice.STANDARD_CELLS}
.option {OPTIONS}

{front}

* bench sources
vsupa vdda_dc 0 {{vdd}}
vsupd vddd_dc 0 {{vdd}}
vripa vdda_src vdda_dc pulse({idle})
vripd vddd_src vddd_dc pulse({idle})
rsupa vdda_src VDDA 1
rsupd vddd_src VDDD 1
vrefs vref_src 0 {{vref}}
rrefs vref_src VREF 10
vins vin_src 0 {first_input:.7f}
rins vin_src VIN 50
vclk clk_src 0 pulse(0 {{vdd}} {CLOCK_RISE:.6e} 0.5n 0.5n {PERIOD / 2 - 0.5e-9:.6e} {PERIOD:.6e})
rclk clk_src CLK 50
{converter.trim_sources(trim_code)}

* controller lines in the tracking state, then frame 0 up to the MSB decision
{line_sources()}

xadc VIN VREF VDDA VDDD 0 CLK TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 {" ".join(FRONT_PORTS)} sar_front

{converter.start_state(first_input)}

.control
set num_threads=1
save v(xadc.topp) v(xadc.topn)
{chr(10).join(cases)}
.endc
"""


def run(first_input, trim_code, delays, folder, name, header=None):
    """TOPP - TOPN just before the MSB decision of frame 0: the clean value, one value for each delay, and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    log, cpu = spice.timed_run(deck(first_input, trim_code, delays), folder, name, header)
    return read_cases(log, delays), cpu


def read_cases(log, delays):
    names = [case_name(index) for index in range(len(delays) + 1)]
    for name in names:
        if len(re.findall(rf"^\s*{name}\s*=", log, re.MULTILINE | re.IGNORECASE)) != 1:
            raise spice.SimulationError(f"the log does not hold exactly one value of {name}")
    values = spice.measured(log, names)
    clean = values.pop(names[0])
    return clean, {delay: values[name] for delay, name in zip(delays, names[1:])}
