import os
import re
import resource
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
STANDARD_CELLS = KIT / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CONTROLLER = ROOT / "build/rtl/sar_ctrl.vvp"

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find|cannot open",
                   re.IGNORECASE | re.MULTILINE)
FAILED_MEASURE = re.compile(r"^\s*(\w+)\s*=\s*failed", re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name, "")
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff, or set it by hand")
    return value


def work_folder():
    folder = Path(setting("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_header():
    path = Path(setting("SIGNOFF_HEADER"))
    if not path.is_file():
        raise SimulationError(f"the corner header {path} is missing")
    return path


def cell_netlist():
    path = Path(setting("SIGNOFF_NETLIST"))
    if not path.is_file():
        raise SimulationError(f"the cell netlist {path} is missing")
    return path


def _library_section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{path} has no section {name}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def typical_header(folder):
    """Models and conditions of the typical corner, for a command that runs at another corner.

    The trim code is found at typical and held, so the corner run needs typical decks too.
    A mismatch run keeps its seed, because the code is found per draw.
    """
    seed = os.environ.get("SIGNOFF_SEED", "")
    section = "tt_mm" if seed else "tt"
    lines = list(_library_section(KIT / "libs.tech/combined/sky130.lib.spice", section))
    lines += [f".option seed={seed or 1}", ".temp 27", ".param vdd=1.8", ".param vref=1.2"]
    path = Path(folder) / "typical_header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def top_level(folder, name):
    """spice/sar_adc.spice for run name, with the controller's compiled model linked into the run folder.

    ngspice lowers the case of sim_args, so the model is reached through a lower-case link of the run's own.
    """
    if not CONTROLLER.is_file():
        raise SimulationError(f"{CONTROLLER} is missing: run make first")
    link = Path(folder) / f"{name.lower()}.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(CONTROLLER)
    text = (ROOT / "spice/sar_adc.spice").read_text()
    text = re.sub(r"\$ROOT/build/rtl/sar_ctrl\.vvp|\$\{ROOT\}/build/rtl/sar_ctrl\.vvp", f"./{link.name}", text)
    path = Path(folder) / f"{name}.sar_adc.spice"
    path.write_text(text)
    return path


def run(body, folder, name, header=None):
    """Run one deck in folder and return its log. Any error or failed measure raises SimulationError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    header = header or corner_header()
    deck.write_text(f"* {name}\n.include {header}\n.include {cell_netlist()}\n{body}\n.end\n")
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=environment)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    if found := ERROR.search(text):
        raise SimulationError(f"ngspice: {found.group(0).strip()}; see {log}")
    if failed := FAILED_MEASURE.findall(text):
        raise SimulationError(f"measure {failed[0]} failed; see {log}")
    return text


def timed_run(body, folder, name, header=None):
    """run, and the CPU seconds (user and system) that its ngspice took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = run(body, folder, name, header)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return log, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: rows do not match the {len(names)} named columns")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def read_codes(table, supply, bits=10):
    """The code published at each EOC pulse, read at the middle of the pulse.

    A bit that is not within 10 % of a rail there is refused, so a slow or undriven output never reads as a code.
    """
    time = table.get("time")
    eoc = table.get("v(eoc)")
    if time is None or eoc is None:
        raise SimulationError("the table has no time or v(eoc) column")
    high = eoc > supply / 2
    rises = numpy.flatnonzero(~high[:-1] & high[1:]) + 1
    falls = numpy.flatnonzero(high[:-1] & ~high[1:]) + 1
    codes = []
    for rise in rises:
        after = falls[falls > rise]
        if not len(after):
            break
        middle = 0.5 * (time[rise] + time[after[0]])
        code = 0
        for bit in range(bits - 1, -1, -1):
            column = table.get(f"v(dout{bit})")
            if column is None:
                raise SimulationError(f"the table has no v(dout{bit}) column")
            level = numpy.interp(middle, time, column)
            if 0.1 * supply < level < 0.9 * supply:
                raise SimulationError(f"dout{bit} reads {level:.3f} V at {middle * 1e9:.1f} ns, between the rails")
            code = 2 * code + (level > supply / 2)
        codes.append((middle, code))
    return codes


def measured(log, names):
    """The values that named measures printed in a log; a missing or unreadable one raises."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise SimulationError(f"the log holds no value of {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} = {found[-1]} is not a number") from None
    return values


def column_rows(path, columns):
    """The lines after the header of a table that the project wrote, whose first line names its columns."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(columns):
        raise ValueError(f"{path} does not start with its column names")
    return lines[1:]
