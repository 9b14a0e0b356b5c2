import math
import shutil
from pathlib import Path

import numpy
import pytest

from soatrim import converter, powerup, spice

CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "powerup_typical.md"


def exponential(tau, start, stop=100e-6, step=1e-9):
    time = numpy.arange(0, stop, step)
    return time, start * numpy.exp(-time / tau)


# settling time

def test_exponential_settles_after_its_known_time():
    time, error = exponential(9e-6, -0.6)
    assert powerup.settling_time(time, error, 1.25e-3) == pytest.approx(9e-6 * math.log(0.6 / 1.25e-3), abs=2e-9)


def test_settling_follows_the_time_constant_and_either_sign():
    slow = powerup.settling_time(*exponential(6e-6, 0.3), 1e-3)
    fast = powerup.settling_time(*exponential(3e-6, 0.3), 1e-3)
    assert slow == pytest.approx(2 * fast, abs=4e-9)
    assert powerup.settling_time(*exponential(3e-6, -0.3), 1e-3) == pytest.approx(fast, abs=2e-9)


def test_last_entry_into_the_band_counts():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    errors = [0.5, 0.001, -0.002, 0.0012, -0.0005, 0.0]
    assert powerup.settling_time(times, errors, 1.5e-3) == 3.0
    assert powerup.settling_time(times, errors, 2.5e-3) == 1.0
    assert powerup.settling_time(times, [0.0] * 6, 1e-3) == 0.0


def test_waveform_that_never_settles_fails():
    time, error = exponential(9e-6, -0.6, stop=40e-6)
    with pytest.raises(powerup.PowerUpError, match="still"):
        powerup.settling_time(time, error, 1.25e-3)
    with pytest.raises(powerup.PowerUpError, match="still"):
        powerup.settling_time([0.0, 1.0, 2.0], [0.0, 0.0, 0.01], 1e-3)


def test_unusable_settling_input_fails():
    with pytest.raises(powerup.PowerUpError):
        powerup.settling_time([0.0, 1.0], [0.0, 0.0], 0.0)
    with pytest.raises(powerup.PowerUpError):
        powerup.settling_time([0.0, 1.0, 2.0], [0.0, 0.0], 1e-3)
    with pytest.raises(powerup.PowerUpError):
        powerup.settling_time([0.0, 2.0, 1.0], [0.0, 0.0, 0.0], 1e-3)
    with pytest.raises(powerup.PowerUpError):
        powerup.settling_time([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], 1e-3)


# sampling instants and tracking errors

def tracking_table(falls, rises, stop, step=0.1e-9, supply=1.8):
    """TS high except from each fall to the next rise; VREF at 1.2 V; VCM approaching 0.6 V with 5 us."""
    time = numpy.arange(0, stop, step)
    ts = numpy.full_like(time, supply)
    for fall, rise in zip(falls, rises):
        ts[(time >= fall) & (time < rise)] = 0.0
    vcm = 0.6 - 0.3 * numpy.exp(-time / 5e-6)
    return {"time": time, "v(xadc.ts)": ts, "v(vref)": numpy.full_like(time, 1.2), "v(xadc.vcm)": vcm}


def test_sampling_instants_precede_falls_after_release():
    table = tracking_table([1e-6, 2e-6, 3e-6], [1.5e-6, 2.5e-6, 3.5e-6], 4e-6)
    instants = powerup.sampling_instants(table, 1.8, 1.2e-6)
    assert instants == pytest.approx([2e-6 - 1e-9, 3e-6 - 1e-9], abs=0.1e-9)
    assert len(powerup.sampling_instants(table, 1.8, 0.0)) == 3


def test_tracking_errors_use_every_point_before_sampling_then_instants():
    table = tracking_table([2e-6, 3e-6], [2.5e-6, 3.5e-6], 4e-6)
    instants = powerup.sampling_instants(table, 1.8, 0.0)
    times, errors = powerup.tracking_errors(table, "xadc.vcm", instants)
    before = numpy.count_nonzero(table["time"] < instants[0])
    assert len(times) == before + 2
    assert times[-1] == pytest.approx(3e-6 - 1e-9, abs=0.1e-9)
    assert errors[0] == pytest.approx(-0.3)
    assert errors[-1] == pytest.approx(-0.3 * math.exp(-times[-1] / 5e-6), rel=1e-6)


def test_tracking_errors_refuse_missing_node_or_instants():
    table = tracking_table([2e-6], [2.5e-6], 3e-6)
    with pytest.raises(spice.SimulationError, match="lsbp"):
        powerup.tracking_errors(table, "xadc.xdac.lsbp", [1e-6])
    with pytest.raises(spice.SimulationError, match="no sampling instant"):
        powerup.tracking_errors(table, "xadc.vcm", [])
    with pytest.raises(spice.SimulationError, match="ends before"):
        powerup.tracking_errors(table, "xadc.vcm", [4e-6])


# codes by frame

def test_steady_codes_from_the_last_frames():
    assert powerup.steady_codes([500, 512, 511, 512, 512, 512, 512], 4) == [512]
    assert powerup.steady_codes([961, 961, 960, 961, 960], 4) == [960, 961]
    with pytest.raises(powerup.PowerUpError, match="spread over 512 to 514"):
        powerup.steady_codes([512, 514, 512, 512, 512], 4)
    with pytest.raises(powerup.PowerUpError, match="spread over 510 to 512"):
        powerup.steady_codes([511, 510, 511, 512, 511], 4)
    with pytest.raises(powerup.PowerUpError, match="no frame before"):
        powerup.steady_codes([512, 512, 512, 512], 4)


def test_first_right_frame_and_frame_from_which_all_are_right():
    assert powerup.first_right([500, 512, 511, 512, 512], [512]) == (1, 3)
    assert powerup.first_right([512, 512, 512], [512]) == (0, 0)
    assert powerup.first_right([511, 511, 512], [512]) == (2, 2)
    assert powerup.first_right([962, 961, 962, 960, 961], [960, 961]) == (1, 3)
    with pytest.raises(powerup.PowerUpError):
        powerup.first_right([511, 513], [512])


def code_table(codes, published, stop, supply=1.8):
    """EOC pulses of 50 ns at the published times, each with its code held on DOUT until the next."""
    time = numpy.arange(0, stop, 1e-9)
    table = {"time": time, "v(eoc)": numpy.zeros_like(time)}
    for bit in range(10):
        table[f"v(dout{bit})"] = numpy.zeros_like(time)
    for index, (code, start) in enumerate(zip(codes, published)):
        end = published[index + 1] if index + 1 < len(published) else stop
        table["v(eoc)"][(time >= start) & (time < start + 50e-9)] = supply
        for bit in range(10):
            table[f"v(dout{bit})"][(time >= start) & (time < end)] = supply * (code >> bit & 1)
    return table


def test_codes_belong_to_their_frames():
    plan = powerup.Timing(1e-6, 0.0, 1e-6, 1e-6, 4e-6)
    instants = [1.2e-6, 2.2e-6, 3.2e-6]
    eoc, codes = powerup.frame_codes(code_table([5, 9, 9], [2e-6, 3e-6, 3.9e-6], 4e-6), 1.8, plan, instants)
    assert codes == [5, 9, 9]
    assert eoc[0] == pytest.approx(2.025e-6, abs=2e-9)
    with pytest.raises(spice.SimulationError, match="2 codes"):
        powerup.frame_codes(code_table([5, 9], [2e-6, 3e-6], 4e-6), 1.8, plan, instants)
    with pytest.raises(spice.SimulationError, match="belongs to no frame"):
        powerup.frame_codes(code_table([5, 9, 9], [2e-6, 2.1e-6, 3.9e-6], 4e-6), 1.8, plan, instants)


# run plan and deck

def test_release_falls_a_quarter_period_before_a_clock_fall():
    plan = powerup.timing(10)
    assert powerup.RAMP + powerup.HOLD <= plan.release < powerup.RAMP + powerup.HOLD + converter.PERIOD
    falls = (plan.release + converter.PERIOD / 4 - converter.CLOCK_FALL) / converter.PERIOD
    assert falls == pytest.approx(round(falls), abs=1e-6)
    assert plan.first_frame == pytest.approx(plan.release + 2.25 * converter.PERIOD)
    assert plan.stop == pytest.approx(plan.first_frame + 10 * converter.FRAME + 1.2 * converter.PERIOD)
    with pytest.raises(ValueError):
        powerup.timing(0)


def test_deck_starts_from_zero_without_preset_nodes(tmp_path):
    if not spice.CONTROLLER.is_file():
        pytest.fail(f"{spice.CONTROLLER} is missing: run make rtl first")
    text = powerup.deck(0.6, 67, tmp_path, "start", powerup.timing(2), "start.txt")
    assert ".ic" not in text and "uic" not in text
    for source in ("vsupa", "vsupd", "vrefs", "vins"):
        line = next(line for line in text.splitlines() if line.startswith(source + " "))
        assert f"pwl(0 0 {powerup.RAMP:.6e} " in line
    assert "rtrim0 TRIM0 VDDD 1k" in text and "rtrim2 TRIM2 0 1k" in text
    assert f".option {converter.OPTIONS}" in text


def test_start_must_be_the_operating_point():
    powerup.check_start("Initial Transient Solution\n----\nvdda 0\n")
    with pytest.raises(spice.SimulationError, match="transient op"):
        powerup.check_start("Initial Transient Solution\nNote: Transient op started\n")
    with pytest.raises(spice.SimulationError, match="no initial"):
        powerup.check_start("Doing analysis at TEMP = 27\n")


def test_netlist_views():
    views = powerup.netlist_views(CASES / "powerup_cells.spice", ["sar_dac", "sar_comp", "sar_sample", "sar_drv"])
    assert views == {"sar_dac": "extracted", "sar_comp": "extracted", "sar_sample": "schematic", "sar_drv": "schematic"}
    with pytest.raises(spice.SimulationError, match="sar_ctrl"):
        powerup.netlist_views(CASES / "powerup_cells.spice", ["sar_dac", "sar_ctrl"])


# figures of a run

def test_figures_count_from_supplies_and_release():
    plan = powerup.timing(6)
    instants = [plan.first_frame + 2 * converter.PERIOD + frame * converter.FRAME for frame in range(6)]
    eoc = [plan.first_frame + (frame + 1) * converter.FRAME for frame in range(6)]
    settled = {node: plan.ramp + 40e-6 for node in powerup.VCM_NODES}
    settled["xadc.topp"] = plan.ramp + 41e-6
    run = powerup.PowerUp(plan, [500, 512, 511, 512, 512, 512], eoc, instants, settled,
                          [-0.2, -0.1, -0.05, -0.01, 0.0, 0.0], 93.0)
    values = dict(zip([key for key, _, _ in powerup.ROWS], powerup.figures(run, 3)))
    assert values["vcm_settled_from_supplies"] == pytest.approx(40.0)
    assert values["vcm_settled_from_release"] == pytest.approx(40.0 - (plan.release - plan.ramp) * 1e6)
    assert values["topp_settled_from_supplies"] == pytest.approx(41.0)
    assert values["first_right_frame"] == 1 and values["right_from_frame"] == 3
    assert values["first_right_from_supplies"] == pytest.approx((eoc[1] - plan.ramp) * 1e6)
    assert values["vcm_error_at_first_right"] == pytest.approx(-100.0)
    assert values["steady_code_low"] == values["steady_code_high"] == 512


# result tables

def test_table_reads_back():
    corner, inputs, values = powerup.read_table(TABLE)
    assert corner == "typical"
    assert inputs == [0.600625, 1.160625]
    assert values["vcm_settled_from_supplies"] == [50.512, 50.731]
    assert values["steady_code_low"] == [512, 960]
    assert values["steady_code_high"] == [512, 961]


def test_written_table_reads_back(tmp_path):
    columns = [[float(row) for row in range(len(powerup.ROWS))], [2.0 * row for row in range(len(powerup.ROWS))]]
    powerup.write_table(tmp_path / "t.md", "fast_hot", [0.6, 1.1], columns, ["Note."])
    corner, inputs, values = powerup.read_table(tmp_path / "t.md")
    assert (corner, inputs) == ("fast_hot", [0.6, 1.1])
    last = len(powerup.ROWS) - 1
    assert values["ngspice_cpu"] == [last, 2.0 * last]
    assert values["vcm_settled_from_supplies"] == [0.0, 0.0]
    assert values["vcm_settled_from_release"] == [1.0, 2.0]


@pytest.mark.parametrize("case, message", [
    ("powerup_garbled.md", "unreadable number"),
    ("powerup_short.md", "rows"),
    ("powerup_untitled.md", "title"),
    ("powerup_fraction.md", "whole number"),
    ("powerup_absent.md", "missing"),
])
def test_missing_or_garbled_table_fails(case, message):
    with pytest.raises(powerup.TableError, match=message):
        powerup.read_table(CASES / case)


def test_worst_either_order():
    assert powerup.worst([40.1, 55.2, 47.0], "max") == 55.2
    assert powerup.worst([55.2, 40.1, 47.0], "max") == 55.2
    assert powerup.worst([-100.0, 20.0], "magnitude") == -100.0
    assert powerup.worst([20.0, -100.0], "magnitude") == -100.0
    assert powerup.worst([30.0, -10.0], "magnitude") == 30.0
    with pytest.raises(powerup.TableError):
        powerup.worst([], "max")


def corner_copy(folder, corner, replace=()):
    text = TABLE.read_text().replace("# Power-up at typical", f"# Power-up at {corner}")
    for old, new in replace:
        assert old in text
        text = text.replace(old, new)
    path = folder / f"{corner}.md"
    path.write_text(text)
    return path


def test_summary_picks_the_worst_corner_in_either_order(tmp_path):
    slow = corner_copy(tmp_path, "slow_cold", [("| vcm_settled_from_supplies | us | 50.512 |",
                                                "| vcm_settled_from_supplies | us | 58.004 |")])
    fast = corner_copy(tmp_path, "fast_hot")
    for order in ([slow, fast], [fast, slow]):
        row = next(line for line in powerup.summary(order).splitlines()
                   if line.startswith("| vcm_settled_from_supplies | us | 0.600625 V"))
        assert row.endswith("| 58.004 |")


def test_summary_refuses_a_corner_twice_or_other_inputs(tmp_path):
    with pytest.raises(powerup.TableError, match="twice"):
        powerup.summary([TABLE, TABLE])
    other = corner_copy(tmp_path, "fast_hot", [("1.160625 V", "1.100000 V")])
    with pytest.raises(powerup.TableError, match="other inputs"):
        powerup.summary([TABLE, other])


def test_summary_command_fails_on_a_missing_table(tmp_path, capsys):
    assert powerup.main([str(TABLE), str(tmp_path / "slow_cold.md")]) == 1
    assert "missing" in capsys.readouterr().err
    shutil.copy(TABLE, tmp_path / "typical.md")
    assert powerup.main([str(tmp_path / "typical.md")]) == 0
