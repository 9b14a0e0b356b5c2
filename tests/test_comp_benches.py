import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soatrim import spice  # noqa: E402

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.15
SUPPLY = 1.8
DECISION = re.compile(r"^\s*decision_\w*ns\s*=", re.MULTILINE)


@pytest.fixture(autouse=True)
def typical_only(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)


def cell_file(name, folder):
    if name.endswith("/sky130_fd_sc_hd.spice"):
        return spice.STANDARD_CELLS
    if name == "../spice/sar_comp.spice":
        return folder / "sar_comp.spice"
    path = (ROOT / "benches" / name).resolve()
    if not name.startswith("../spice/") or not path.is_file():
        raise ValueError(f"the deck includes {name}, which is not a cell of the project")
    return path


def assemble(bench, comparator, folder):
    """The bench deck at typical, its cells supplied as signoff does, with a stand-in comparator."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sar_comp.spice").write_text(comparator)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    title, *lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    includes = [spice.typical_header(folder)]
    body = []
    for line in lines:
        words = line.split()
        if words[:1] == [".include"]:
            includes.append(cell_file(words[1], folder))
        elif words[:1] != [".end"]:
            body.append(line)
    if folder / "sar_comp.spice" not in includes:
        raise ValueError(f"{bench} does not include the comparator")
    deck = [title] + [f".include {path}" for path in includes] + body + [".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")


def simulate(bench, comparators, folder):
    """Run the bench once for each named stand-in, two runs at a time, and return each exit code and log."""
    names = list(comparators)
    results = {}
    for first in range(0, len(names), 2):
        running = {}
        for name in names[first:first + 2]:
            assemble(bench, comparators[name], folder / name)
            environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder / name))
            with open(folder / name / "run.log", "w") as stream:
                running[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder / name, stdout=stream,
                                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        for name, process in running.items():
            results[name] = (process.wait(), (folder / name / "run.log").read_text(errors="replace"))
    return results


def finished(code, log):
    complaints = [line for line in log.splitlines() if "error" in line.lower()]
    assert code == 0, "\n".join(complaints) or log[-1000:]
    assert not spice.ERROR.search(log), spice.ERROR.search(log).group(0)
    assert not spice.FAILED_MEASURE.search(log)


def refused(code, log, message):
    assert code != 0
    assert message in log
    assert not DECISION.search(log)


# comp_delay stand-ins

DELAY_STANDIN = """\
.subckt sar_comp INP INN CLK OUT VDDA VSS

* preamp
* always on, so that the clocked latch kicks back little onto the floating top plates
xm1 bias bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbias bias VSS 10k
xm2 tail bias VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 an {plus} tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4 ap {minus} tail VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
ran an VSS 15k
rap ap VSS 15k

* strongarm latch, cleared while CLK is low
xclk CLK VSS VSS VDDA VDDA clk_n sky130_fd_sc_hd__inv_2
xm5 source clk_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6 xn ap source VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 xp an source VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 on op xn VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 op on xp VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm10 on op VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 op on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 xn clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 xp clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm14 on clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm15 op clk_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch
xb1 op VSS VSS VDDA VDDA set_n sky130_fd_sc_hd__inv_1
xb2 on VSS VSS VDDA VDDA reset_n sky130_fd_sc_hd__inv_1
xl1 set_n q_n VSS VSS VDDA VDDA q sky130_fd_sc_hd__nand2_1
xl2 reset_n q VSS VSS VDDA VDDA q_n sky130_fd_sc_hd__nand2_1

{output}
.ends
"""

LOAD = 200e-15

DRIVER = f"""\
* separate pull-up and pull-down resistors give each edge its own delay
xm16 up q_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 down q_n VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrise up OUT {{rise}}
rfall down OUT {{fall}}
cout OUT VSS {LOAD}"""


def delay_standin(rise=20e3, fall=20e3, inverted=False, stuck=None):
    plus, minus = ("INN", "INP") if inverted else ("INP", "INN")
    output = f"rstuck OUT {stuck} 10k" if stuck else DRIVER.format(rise=rise, fall=fall)
    return DELAY_STANDIN.format(plus=plus, minus=minus, output=output)


def crossing_ns(ohm):
    return math.log(2) * ohm * LOAD * 1e9


def assert_delay(found, ohm):
    # the latch, the driver and the bench's own load on OUT add about 1 ns and 6 % to ln 2 RC
    assert crossing_ns(ohm) < found < 1.06 * crossing_ns(ohm) + 1.5


def test_delay_is_the_slower_polarity_in_either_order(tmp_path):
    standins = {"slow_rise": delay_standin(rise=60e3, fall=20e3), "slow_fall": delay_standin(rise=20e3, fall=60e3)}
    runs = simulate("comp_delay", standins, tmp_path)
    for name, (code, log) in runs.items():
        finished(code, log)
        found = spice.measured(log, ["wrong_decisions", "input_pos_mv", "input_neg_mv",
                                     "decision_pos_ns", "decision_neg_ns", "decision_ns"])
        assert found["wrong_decisions"] == 0
        assert 0.99 <= found["input_pos_mv"] <= 1.0
        assert -1.0 <= found["input_neg_mv"] <= -0.99
        rise, fall = (60e3, 20e3) if name == "slow_rise" else (20e3, 60e3)
        assert_delay(found["decision_pos_ns"], rise)
        assert_delay(found["decision_neg_ns"], fall)
        slower = "decision_pos_ns" if name == "slow_rise" else "decision_neg_ns"
        assert found["decision_ns"] == found[slower]


@pytest.mark.parametrize("first, second", [("inverted", "stuck_low"), ("stuck_high", "too_slow")])
def test_wrong_stuck_or_slow_comparator_gives_no_delay(tmp_path, first, second):
    # the slow one would cross half supply 277 ns after its strobe, long after the 38 ns that CLK is high
    faulty = {"inverted": (delay_standin(inverted=True), 4), "stuck_low": (delay_standin(stuck="VSS"), 2),
              "stuck_high": (delay_standin(stuck="VDDA"), 2), "too_slow": (delay_standin(2e6, 2e6), 2)}
    runs = simulate("comp_delay", {name: faulty[name][0] for name in (first, second)}, tmp_path)
    for name, (code, log) in runs.items():
        refused(code, log, "comp_delay error: a strobe decided the wrong way")
        assert spice.measured(log, ["wrong_decisions"])["wrong_decisions"] == faulty[name][1]


# comp_noise stand-ins
# each preamp side is a resistor into a capacitor that is cleared while CLK is low, and the latch
# nodes follow one side. The deck then sees an exponential ramp and a white input noise of 4kTR.

RESISTOR = 100e3
CAPACITOR = 124e-15
SOURCE_RESISTOR = 50
HOLD_RESISTOR = 1
INPUT_PLUS, INPUT_MINUS = 0.6005, 0.5995

NOISE_STANDIN = """\
.subckt sar_comp INP INN CLK OUT VDDA VSS
xidle CLK VSS VSS VDDA VDDA idle sky130_fd_sc_hd__inv_2
rp INP {dp} {ohm}
rn INN {dn} {ohm}
cp {dp} VSS {farad}
cn {dn} VSS {farad}
xm1 {dp} idle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 {dn} idle VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlp lp {lp} 0
vln ln {ln} 0
rout OUT VSS 10k
.ends
"""


def noise_standin(decides_on="lp", farad=CAPACITOR, nodes=("dp", "dn")):
    dp, dn = nodes
    lp, ln = (dp if decides_on == "lp" else "VSS"), (dp if decides_on == "ln" else "VSS")
    return NOISE_STANDIN.format(dp=dp, dn=dn, lp=lp, ln=ln, ohm=RESISTOR, farad=farad)


def expected_noise():
    """Integration time, ramp end and preamp currents of the resistor stand-in, in closed form."""
    middle = (INPUT_PLUS + INPUT_MINUS) / 2
    threshold = 0.1 * SUPPLY
    tau = (RESISTOR + SOURCE_RESISTOR) * CAPACITOR
    start = tau * math.log(middle / (middle - 0.02))
    end = tau * math.log(INPUT_PLUS / (INPUT_PLUS - threshold))
    ramp_end = middle * threshold / INPUT_PLUS
    held = ramp_end / 2
    return {"integration_ns": (end - start) * 1e9, "ramp_end": ramp_end,
            "preamp_p_ua": (INPUT_PLUS - held) / (RESISTOR + SOURCE_RESISTOR + HOLD_RESISTOR) * 1e6,
            "preamp_n_ua": (INPUT_MINUS - held) / (RESISTOR + SOURCE_RESISTOR + HOLD_RESISTOR) * 1e6}


def resistor_noise_uv(integration_ns):
    """Input noise of both sides, 4kT each for the resistor, the source and the hold, from five decades below 1/(2 T) up to it."""
    density = 2 * 4 * BOLTZMANN * TEMPERATURE * (RESISTOR + SOURCE_RESISTOR + HOLD_RESISTOR)
    return math.sqrt(density * (1 - 1e-5) / (2 * integration_ns * 1e-9)) * 1e6


NAMES = ["integration_ns", "ramp_end", "preamp_p_ua", "preamp_n_ua", "tail_gate", "noise_uv"]


@pytest.fixture(scope="module")
def resistor_runs(tmp_path_factory):
    # the latch decision is read as abs(lp - ln), so it is made on each side in turn
    standins = {"decides_on_lp": noise_standin("lp"), "decides_on_ln": noise_standin("ln")}
    runs = simulate("comp_noise", standins, tmp_path_factory.mktemp("comp_noise"))
    for code, log in runs.values():
        finished(code, log)
    return {name: spice.measured(log, NAMES) for name, (code, log) in runs.items()}


def test_noise_bench_finds_the_integration_and_hold_point(resistor_runs):
    expected = expected_noise()
    for found in resistor_runs.values():
        # the reset switch adds about 1 fF to the 124 fF
        assert found["integration_ns"] == pytest.approx(expected["integration_ns"], rel=0.015)
        assert found["ramp_end"] == pytest.approx(expected["ramp_end"], rel=2e-3)
        assert found["preamp_p_ua"] == pytest.approx(expected["preamp_p_ua"], rel=1e-3)
        assert found["preamp_n_ua"] == pytest.approx(expected["preamp_n_ua"], rel=1e-3)
        assert found["tail_gate"] < 0.01
        # the sweep ends on its last point below 1/(2 T), so this allows 3 % and the next test holds it to 0.5 %
        assert found["noise_uv"] == pytest.approx(resistor_noise_uv(found["integration_ns"]), rel=0.03)
    first, second = resistor_runs.values()
    assert first == pytest.approx(second, rel=1e-6)


def test_noise_total_is_4ktr_up_to_half_over_t(resistor_runs):
    for found in resistor_runs.values():
        assert found["noise_uv"] == pytest.approx(resistor_noise_uv(found["integration_ns"]), rel=5e-3)


@pytest.mark.parametrize("comparator, message", [
    (noise_standin(decides_on=None), "comp_noise error: the preamp ramp or the latch decision was not found"),
    (noise_standin(nodes=("pa", "na")), "comp_noise error: the preamp ramp or the latch decision was not found"),
    (noise_standin(farad=700e-15), "comp_noise error: the integration time is out of range"),
], ids=["latch_never_decides", "preamp_nodes_missing", "integration_too_long"])
def test_noise_bench_refuses_a_broken_comparator(tmp_path, comparator, message):
    (code, log), = simulate("comp_noise", {"broken": comparator}, tmp_path).values()
    refused(code, log, message)
    assert not re.search(r"^\s*noise_uv\s*=", log, re.MULTILINE)
