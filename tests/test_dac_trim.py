import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soatrim import dac, spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "dac_trim_mid.log"


def ideal_steps(node_cu=126.0, unit=0.064):
    """Plate steps of a linear DAC whose LSB node has node_cu to ground beside the bridge."""
    segment = unit * 63 * 2 / (2 + node_cu)
    steps = {plate: unit * 2 ** (plate - 6) for plate in dac.MSB}
    steps.update({plate: segment * 2 ** plate / 63 for plate in dac.LSB})
    return steps


# weights

def test_case_log_gives_known_weights_and_unit():
    found = dac.results(CASE.read_text(), 64, ["full", "pair"])
    steps = found["steps"]
    assert steps[9] == pytest.approx(0.512, abs=1e-12)
    assert steps[6] == pytest.approx(0.064, abs=1e-12)
    # plate 5 falls from the tracking pattern and still counts as a positive weight
    assert steps[5] == pytest.approx(0.032, abs=1e-12)
    assert steps[0] == pytest.approx(0.0015, abs=1e-12)
    assert dac.weight_error(steps) == pytest.approx(0.5, abs=1e-9)
    msb, lsb = dac.segment_weights(steps)
    assert dac.lsb_node_cu(msb, lsb) == pytest.approx(124.99213, abs=1e-5)
    assert found["cu"] * 1e15 == pytest.approx(22.4, rel=1e-9)


@pytest.mark.parametrize("edit", [
    lambda text: re.sub(r"^t3_after_64 .*\n", "", text, flags=re.MULTILINE),
    lambda text: text.replace("held_charge_64      =  -2.575520e-13", "held_charge_64      =  -2.57x520e-13"),
    lambda text: text.replace("t0_after_64         =  6.005000e-01", "t0_after_64         =  nan"),
    lambda text: text.replace("floating_current_64 =  -5.000000e-07", "floating_current_64 =  failed"),
    lambda text: "",
])
def test_missing_or_garbled_output_raises(edit):
    with pytest.raises(spice.SimulationError):
        dac.results(edit(CASE.read_text()), 64, ["full", "pair"])


def test_a_code_never_reads_another_codes_measures():
    text = CASE.read_text().replace("_64 ", "_640 ")
    with pytest.raises(spice.SimulationError):
        dac.results(text, 64, ["full"])


def test_plate_steps_add_the_lower_msb_plates():
    steps = ideal_steps()
    transitions = {plate: steps[plate] - sum(steps[low] for low in dac.MSB if low < plate) for plate in dac.MSB}
    singles = {plate: -steps[plate] if plate == 5 else steps[plate] for plate in dac.LSB}
    rebuilt = dac.plate_steps(transitions, singles)
    for plate in dac.PLATES:
        assert rebuilt[plate] == pytest.approx(steps[plate], rel=1e-12)


def test_weight_error_follows_the_lsb_node():
    assert dac.weight_error(ideal_steps(126.0)) == pytest.approx(0.0, abs=1e-12)
    # e = 8064 / (2 + C_L) - 63
    assert dac.weight_error(ideal_steps(124.0)) == pytest.approx(8064 / 126 - 63, abs=1e-9)
    assert dac.weight_error(ideal_steps(128.0)) == pytest.approx(8064 / 130 - 63, abs=1e-9)
    assert dac.weight_error(ideal_steps(124.0)) > 0 > dac.weight_error(ideal_steps(128.0))
    # a doubled LSB segment is 63 LSB off, not a rounding matter
    doubled = {plate: value * (2 if plate in dac.LSB else 1) for plate, value in ideal_steps().items()}
    assert dac.weight_error(doubled) == pytest.approx(63.0, abs=1e-9)


def test_error_from_the_lsb_node():
    assert dac.node_error(126.0) == pytest.approx(0.0, abs=1e-12)
    assert dac.node_error(118.0) == pytest.approx(4.2, abs=1e-12)
    assert dac.node_error(134.0) == pytest.approx(8064 / 136 - 63, abs=1e-12)
    assert dac.node_error(124.0) == pytest.approx(dac.weight_error(ideal_steps(124.0)), abs=1e-9)


def test_lsb_node_from_weights_both_ways():
    for node in (118.0, 126.0, 133.5):
        msb, lsb = dac.segment_weights(ideal_steps(node))
        assert dac.lsb_node_cu(msb, lsb) == pytest.approx(node, abs=1e-9)
    assert dac.lsb_node_cu(1.0, 0.5) == pytest.approx(250.0)
    with pytest.raises(ValueError):
        dac.lsb_node_cu(0.064, -0.063)


def test_unit_capacitor_from_the_held_and_floating_pair():
    plate = 8 * 21.0e-15
    bottom_load, gate = 5e-15, 3e-15

    def charge(top):
        return plate * (1.2 - top) + bottom_load * 1.2 + gate

    held, floating = (charge(0.02), 0.02), (charge(0.5), 0.5)
    assert dac.unit_capacitance(held, floating) * 1e15 == pytest.approx(21.0, rel=1e-12)
    with pytest.raises(ValueError):
        dac.unit_capacitance(floating, held)


# trim bank

BINARY = [0.125 * 2 ** bit for bit in range(7)]


def test_binary_bank_steps_and_reach():
    assert dac.largest_step(BINARY) == pytest.approx(0.125)
    low, high = dac.reach(118.0, BINARY)
    assert low == pytest.approx(8.0)
    assert high == pytest.approx(118.0 + 15.875 - 126.0)


def test_largest_step_finds_a_carry_in_either_place():
    wide_top = BINARY[:6] + [8.3]
    wide_middle = BINARY[:5] + [4.3, 8.0]
    assert dac.largest_step(wide_top) == pytest.approx(8.3 - 7.875)
    assert dac.largest_step(wide_middle) == pytest.approx(4.3 - 3.875)
    # a falling step counts by its size
    assert dac.largest_step(BINARY[:6] + [7.5]) == pytest.approx(0.375)


def test_reversed_bank_shows_as_large_steps():
    assert dac.largest_step(list(reversed(BINARY))) > 7


def additive_node(bits, start=118.0):
    """C_L at every code of the bits run for a bank whose bits add exactly."""
    return {code: start + dac.bank_capacitance(bits, code) for code in dac.bank_codes()}


def test_bits_run_holds_each_bit_and_both_sides_of_each_carry():
    assert dac.bank_codes() == [0, 1, 2, 4, 8, 16, 31, 32, 63, 64, 95, 96]


def test_measured_carries_of_an_additive_bank_equal_its_lsb():
    node = additive_node(BINARY)
    assert dac.carry_steps(node) == pytest.approx({(31, 32): 0.125, (63, 64): 0.125, (95, 96): 0.125})
    assert dac.trim_step(BINARY, node) == pytest.approx(0.125)


def test_trim_step_takes_a_measured_carry_above_the_summed_steps():
    # the low bits add 0.085 cu less together than alone, so code 63 reads low
    node = additive_node(BINARY)
    node[63] -= 0.085
    assert dac.carry_steps(node)[(63, 64)] == pytest.approx(0.21)
    assert dac.trim_step(BINARY, node) == pytest.approx(0.21)
    assert dac.largest_step(BINARY) == pytest.approx(0.125)


@pytest.mark.parametrize("worst, other", [((31, 32), (95, 96)), ((95, 96), (31, 32))])
def test_trim_step_takes_the_worst_carry_in_either_place(worst, other):
    node = additive_node(BINARY)
    node[worst[0]] -= 0.15
    node[other[0]] -= 0.05
    assert dac.trim_step(BINARY, node) == pytest.approx(0.275)


def test_trim_step_keeps_the_summed_step_where_it_is_larger():
    wide_top = BINARY[:6] + [8.3]
    node = additive_node(BINARY)
    assert dac.trim_step(wide_top, node) == pytest.approx(8.3 - 7.875)


def test_a_falling_carry_counts_by_its_size():
    node = additive_node(BINARY)
    node[64] = node[63] - 0.3
    assert dac.carry_steps(node)[(63, 64)] == pytest.approx(0.3)
    assert dac.trim_step(BINARY, node) == pytest.approx(0.3)


@pytest.mark.parametrize("code", [31, 64, 96])
def test_a_missing_carry_code_fails(code):
    node = additive_node(BINARY)
    del node[code]
    with pytest.raises(ValueError):
        dac.carry_steps(node)
    with pytest.raises(ValueError):
        dac.trim_step(BINARY, node)


def test_bits_from_node_capacitance():
    node = {0: 118.0}
    node.update({1 << bit: 118.0 + value for bit, value in enumerate(BINARY)})
    assert dac.bit_capacitances(node) == pytest.approx(BINARY)
    del node[8]
    with pytest.raises(ValueError):
        dac.bit_capacitances(node)


# converter and search

def test_ideal_converter_range_and_polarity():
    steps = ideal_steps()
    assert dac.convert(steps, 0.0, 1.2) == 32
    assert dac.convert(steps, 1.2, 1.2) == 992
    assert dac.convert(steps, 0.6 + 0.5e-3, 1.2) == 512
    assert dac.convert(steps, 0.6 - 0.5e-3, 1.2) == 511
    assert dac.convert(steps, 0.3 + 1.0e-4, 1.2) == 272


def test_boundary_error_shows_at_the_transition():
    inputs = [0.59 + k * 0.3125e-3 for k in range(64)]

    def codes(node):
        return [dac.convert(ideal_steps(node), volts, 1.2) for volts in inputs]

    # a heavy LSB segment leaves code 511 out, a light one widens it
    assert 511 not in codes(123.0)
    assert codes(129.0).count(511) >= 7 > codes(126.0).count(511)


def test_search_lands_on_the_zero_crossing(tmp_path):
    # C_L = 118 + 0.125 code reaches 126 at code 64; here the crossing sits at code 70
    def at(code):
        return {"steps": ideal_steps(118.0 - 0.75 + 0.125 * code)}

    chosen = dac.search({code: at(code) for code in dac.SEARCH_CODES}, tmp_path, "search", 1.2)
    assert abs(chosen.code - 70) <= 1
    assert chosen.error_first > 0 > chosen.error_second
    assert sorted(path.name for path in tmp_path.iterdir()) == ["search48.codes", "search80.codes"]


# stimulus

def level(points, time):
    """Value of a PWL wave at time."""
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low + (high - low) * (time - start) / (end - start) if end > start else high
    return points[-1][1]


def parse(text):
    words = text.replace("{vdd}", "1").split()
    return [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]


def test_drivers_break_before_make():
    waves = {net: parse(text) for net, text in dac.stimulus(dac.slots(["full", "bits", "pair"])).items()}
    times = sorted({time for points in waves.values() for time, _ in points})
    probes = times + [(a + b) / 2 for a, b in zip(times, times[1:])]
    for plate in dac.PLATES:
        upn, dn = waves[f"upn{plate}"], waves[f"dn{plate}"]
        assert all(level(upn, time) > 0.5 or level(dn, time) < 0.5 for time in probes), plate


def test_slots_switch_in_order_and_measure_around_the_switches():
    plan = {slot.name: slot for slot in dac.slots(["full", "bits", "pair"])}
    assert [plate for _, plate, _ in plan["t9"].switches] == [8, 7, 6, 9]
    assert [value for _, _, value in plan["t9"].switches] == [0, 0, 0, 1]
    assert plan["t9"].high == (8, 7, 6)
    for slot in plan.values():
        times = [time for time, _, _ in slot.switches]
        assert times == sorted(times)
        assert slot.start + dac.RELEASE < slot.before < slot.after < slot.end
        assert slot.after >= times[-1] + dac.SETTLE
    segment = plan["segment"]
    assert segment.switches[0][1:] == (5, 0)
    assert segment.switches[0][0] < segment.before < segment.switches[1][0]
    assert plan["held"].held and not plan["floating"].held
    starts = [slot.start for slot in dac.slots(["full", "pair"])]
    ends = [slot.end for slot in dac.slots(["full", "pair"])]
    assert all(end <= start for end, start in zip(ends, starts[1:]))


def test_deck_sets_the_trim_pins_of_each_code():
    text = dac.deck([5, 64], ["bits"])
    first, second = text.split("destroy all")[:2]
    assert "alter vtrim0 dc = $&supply" in first and "alter vtrim2 dc = $&supply" in first
    assert "alter vtrim1 dc = 0" in first and "alter vtrim6 dc = 0" in first
    assert "alter vtrim6 dc = $&supply" in second and "alter vtrim0 dc = 0" in second
    assert "plate6_before_5" in first and "segment_after_64" in second
    assert "meas tran segment_after_5 find top at=" in first


def test_deck_reads_the_unit_pair_on_the_p_top_node_with_the_first_code_only():
    text = dac.deck([64, 40], ["full", "pair"])
    first, second = text.split("destroy all")[:2]
    assert "let top = v(topp) - v(topn)" in first
    assert "meas tran held_after_64 find v(topp) at=" in first
    assert "meas tran t9_after_64 find top at=" in first
    assert "held_" not in second and "floating_" not in second
    assert ".option reltol=1e-4 trtol=1" in text
    assert "trtol" not in dac.deck([64], ["full"])


def test_bench_without_its_environment_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "dac_trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "dac_trim failed" in done.stderr
    assert "_lsb =" not in done.stdout


# units on the lsb node

NETLIST = """* sar_dac, extracted
.subckt sar_dac BP5 BP4 TOPP VSS TRIM6
X0 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X1 lsbp TOPP sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X2 lsbp VSS sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2 m=4
X3 VSS tp6_1 sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X4 lsbp tp6_1
+ sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2
X5 tp6_1 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=3
C0 lsbp VSS 13f
.ends
.subckt sar_drv A
X0 lsbp VSS sky130_fd_pr__cap_mim_m3_1 l=3.2 w=3.2 m=50
.ends
"""


def test_node_units_count_m_and_leave_out_the_bridge():
    # the array unit, four cd2 units and one trim unit; the bridge, the series unit and the switch are not counted
    assert dac.node_units(NETLIST) == 6
    assert dac.node_units(NETLIST.replace("m=4", "m=8")) == 10
    assert dac.node_units(NETLIST, node="VSS", bridge="none") == 1


def test_node_units_of_the_schematic():
    text = (ROOT / "spice" / "sar_dac.spice").read_text()
    cd2 = len(re.findall(r"^xcpd_\d+ lsbp VSS ", text, re.MULTILINE))
    assert dac.node_units(text) == 63 + cd2 + 33


@pytest.mark.parametrize("edit", [
    lambda text: text.replace(".subckt sar_dac", ".subckt other"),
    lambda text: text.replace("lsbp", "lsbq"),
    lambda text: text.replace("m=4", "m=4x"),
    lambda text: text.replace("m=4", "m=4 m=2"),
    lambda text: "",
])
def test_node_units_refuse_a_missing_or_garbled_netlist(edit):
    with pytest.raises(ValueError):
        dac.node_units(edit(NETLIST))


def test_drivers_come_from_their_schematic_only_where_the_netlist_lacks_them():
    assert dac.drivers(NETLIST) == ""
    include = dac.drivers(NETLIST.replace(".subckt sar_drv", ".subckt other"))
    assert include.startswith(".include ") and include.rstrip().endswith("spice/sar_drv.spice")
    assert Path(include.split()[1]).is_file()
