import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soatrim import blocks, spice  # noqa: E402

CASES = ROOT / "tests" / "cases"


def fine_ramp():
    return blocks.ramp(0.2e-3, 0.3e-3, 0.05e-3)


# threshold finder

def test_flip_gives_midpoint_of_its_step():
    levels = fine_ramp()
    found = [level > 0.24e-3 for level in levels]
    assert levels[7] == pytest.approx(0.25e-3)
    assert blocks.first_flip(levels, found, single=True) == pytest.approx(0.225e-3, abs=1e-12)


def test_negative_threshold_keeps_its_sign():
    levels = blocks.ramp(-2e-3, 2.5e-3, 0.5e-3)
    found = [level > -3.2e-3 for level in levels]
    assert blocks.first_flip(levels, found, single=True) == pytest.approx(-3.25e-3, abs=1e-12)


def test_swapped_decisions_refused():
    levels = fine_ramp()
    found = [level < 0.24e-3 for level in levels]
    with pytest.raises(spice.SimulationError, match="below the ramp's start"):
        blocks.first_flip(levels, found, single=True)


def test_ramp_without_flip_refused():
    levels = fine_ramp()
    with pytest.raises(spice.SimulationError, match="above the ramp's end"):
        blocks.first_flip(levels, [False] * len(levels), single=False)
    with pytest.raises(spice.SimulationError, match="below the ramp's start"):
        blocks.first_flip(levels, [True] * len(levels), single=False)


def test_several_flips_refused_in_fine_ramp_only():
    levels = fine_ramp()
    found = [False] * 5 + [True, False] + [True] * 6
    with pytest.raises(spice.SimulationError, match="change 3 times"):
        blocks.first_flip(levels, found, single=True)
    assert blocks.first_flip(levels, found, single=False) == pytest.approx(0.125e-3, abs=1e-12)


def test_ramp_must_rise_and_match_decisions():
    levels = fine_ramp()
    with pytest.raises(ValueError):
        blocks.first_flip(levels[::-1], [False] * 6 + [True] * 7, single=True)
    with pytest.raises(ValueError):
        blocks.first_flip(levels, [False, True], single=True)


def test_ramps_cover_the_flip_before():
    # a threshold anywhere in the bracket of one ramp lies strictly inside the next ramp
    for (step, *_), (_, span, *_) in zip(blocks.RAMPS, blocks.RAMPS[1:]):
        assert span > step / 2
    step, span, tight, led = blocks.RAMPS[-1]
    assert tight and led
    assert len(blocks.ramp(0.0, span, step)) == 13
    assert blocks.ramp(0.0, span, step)[0] == pytest.approx(-0.3e-3)


# strobes and decisions

def test_each_level_is_held_over_its_strobe():
    levels = [0.0, 1e-3, -2e-3, 3e-3]
    points = [float(word) for word in blocks.input_wave(levels).split()]
    time, volts = numpy.array(points[0::2]), numpy.array(points[1::2])
    for strobe, level in enumerate(levels):
        rise = (strobe + 0.5) * blocks.PERIOD
        for instant in (rise - 20e-9, rise, blocks.read_instant(strobe)):
            assert numpy.interp(instant, time, volts) == pytest.approx(level, abs=1e-9)
        assert rise < blocks.read_instant(strobe) < rise + blocks.PERIOD / 2


def test_strobe_plan_reads_every_ramp_after_its_settling_strobe():
    levels, reads = blocks.strobe_plan([[1, 2, 3], [4, 5]])
    settle = blocks.SETTLE_STROBES
    assert levels == [1] * settle + [1, 2, 3] + [4] * settle + [4, 5]
    assert [[levels[k] for k in read] for read in reads] == [[1, 2, 3], [4, 5]]


def wave_at(line, instant):
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    return numpy.interp(instant, [float(word) for word in words[0::2]], [float(word) for word in words[1::2]])


def test_deck_drives_topp_above_topn_by_each_level():
    ramps = [[[-1e-3, 0.0, 2e-3], [-3e-3, 1e-3, 4e-3]], [[5e-3, 6e-3, 7e-3], [0.0, -0.5e-3, 0.5e-3]]]
    modes = [0.5, 0.7]
    deck = blocks.ramp_deck(ramps, modes, "reltol=1e-4", "table.txt")
    elements = {line.split()[0]: line for line in deck.splitlines() if line and line[0] in "vrx"}
    for index, rows in enumerate(ramps):
        assert elements[f"rp{index}"].split()[1:3] == [f"p{index}_src", f"topp{index}"]
        assert elements[f"rn{index}"].split()[1:3] == [f"n{index}_src", f"topn{index}"]
        assert elements[f"xcomp{index}"].split()[1:3] == [f"topp{index}", f"topn{index}"]
        assert elements[f"xload{index}"].split()[-1] == "sky130_fd_sc_hd__buf_1"
        levels, reads = blocks.strobe_plan(rows)
        for mode, values, read in zip(modes, rows, reads):
            for value, strobe in zip(values, read):
                instant = blocks.read_instant(strobe)
                positive = wave_at(elements[f"vp{index}"], instant)
                negative = wave_at(elements[f"vn{index}"], instant)
                assert positive - negative == pytest.approx(value, abs=1e-8)
                assert (positive + negative) / 2 == pytest.approx(mode, abs=1e-8)
    assert "wrdata table.txt v(vdda) v(out0) v(out1)" in deck


def test_led_plan_puts_a_low_strobe_before_every_read():
    levels, reads = blocks.strobe_plan([[1e-3, 2e-3], [3e-3]], led=True)
    settle = blocks.SETTLE_STROBES
    lead = blocks.LEAD
    assert levels == [1e-3] * settle + [1e-3 - lead, 1e-3, 1e-3 - lead, 2e-3] + \
        [3e-3] * settle + [3e-3 - lead, 3e-3]
    assert [[levels[k] for k in read] for read in reads] == [[1e-3, 2e-3], [3e-3]]
    assert all(levels[k - 1] == pytest.approx(levels[read[0]] - lead) for read in reads for k in read)


def test_led_deck_keeps_each_common_mode_with_its_ramp():
    ramps = [[[0.0, 1e-3], [2e-3, 3e-3, 4e-3]]]
    deck = blocks.ramp_deck(ramps, [0.5, 0.7], "reltol=1e-4", "table.txt", led=True)
    line = next(line for line in deck.splitlines() if line.startswith("vp0 "))
    negative = next(line for line in deck.splitlines() if line.startswith("vn0 "))
    levels, reads = blocks.strobe_plan(ramps[0], led=True)
    for mode, read in zip([0.5, 0.7], reads):
        for strobe in read:
            instant = blocks.read_instant(strobe)
            assert (wave_at(line, instant) + wave_at(negative, instant)) / 2 == pytest.approx(mode, abs=1e-8)
            assert wave_at(line, instant) - wave_at(negative, instant) == pytest.approx(levels[strobe], abs=1e-8)


def test_decisions_follow_out():
    table = spice.read_table(CASES / "blocks_decisions.txt")
    instants = [blocks.read_instant(strobe) for strobe in range(3)]
    assert blocks.decisions(table, "v(out0)", instants) == [False, True, False]


def test_decision_between_rails_refused():
    table = spice.read_table(CASES / "blocks_decisions.txt")
    with pytest.raises(spice.SimulationError, match="between the rails"):
        blocks.decisions(table, "v(out0)", [85e-9])


def test_decision_table_missing_or_garbled_refused(tmp_path):
    table = spice.read_table(CASES / "blocks_decisions.txt")
    with pytest.raises(spice.SimulationError, match="out1"):
        blocks.decisions(table, "v(out1)", [blocks.read_instant(0)])
    with pytest.raises(spice.SimulationError, match="before the last decision"):
        blocks.decisions(table, "v(out0)", [blocks.read_instant(3)])
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(CASES / "blocks_decisions_garbled.txt")
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_table(tmp_path / "absent.txt")


# offset, slope and spread

def test_slope_of_known_values():
    modes = [0.5, 0.6, 0.7]
    assert blocks.slope(modes, [1.0e-3, 1.2e-3, 1.4e-3]) == pytest.approx(2e-3)
    assert blocks.slope(modes, [1.4e-3, 1.2e-3, 1.0e-3]) == pytest.approx(-2e-3)
    assert blocks.slope([0.7, 0.5, 0.6], [-0.6e-3, -1.0e-3, -0.8e-3]) == pytest.approx(2e-3)
    with pytest.raises(ValueError):
        blocks.slope([0.6, 0.6], [1e-3, 2e-3])
    with pytest.raises(ValueError):
        blocks.slope(modes, [1e-3, math.nan, 2e-3])


def test_spread_is_sample_deviation_in_either_order():
    expected = math.sqrt(42 / 18) * 1e-3
    assert blocks.spread([1e-3, 2e-3, 4e-3]) == pytest.approx(expected)
    assert blocks.spread([4e-3, 2e-3, 1e-3]) == pytest.approx(expected)
    with pytest.raises(ValueError):
        blocks.spread([1e-3])


def test_summary_takes_offset_at_0v6():
    modes = [0.5, 0.6, 0.7]
    drawn = [[1.0e-3, 1.2e-3, 1.4e-3], [-2.0e-3, -2.1e-3, -2.2e-3], [0.3e-3, 0.3e-3, 0.3e-3]]
    found = blocks.summary(modes, [0.1e-3, 0.2e-3, 0.3e-3], drawn, seed=3)
    assert found.nominal_offset == pytest.approx(0.2e-3)
    assert found.nominal_slope == pytest.approx(1e-3)
    assert found.offset == pytest.approx([1.2e-3, -2.1e-3, 0.3e-3])
    assert found.slope == pytest.approx([2e-3, -1e-3, 0.0])
    assert found.offset_spread == pytest.approx(float(numpy.std([1.2e-3, -2.1e-3, 0.3e-3], ddof=1)))
    assert found.slope_spread == pytest.approx(float(numpy.std([2e-3, -1e-3, 0.0], ddof=1)))
    with pytest.raises(ValueError):
        blocks.summary([0.5, 0.7], [0.0, 0.0], [[0.0, 0.0], [0.0, 0.0]], seed=3)
    with pytest.raises(ValueError):
        blocks.summary(modes, [0.0, 0.0], drawn, seed=3)


# mismatch header

def test_header_with_and_without_mismatch():
    text = (CASES / "blocks_header.spice").read_text()
    drawn = blocks.with_mismatch(text, 11)
    assert ".param MC_MM_SWITCH=1" in drawn.splitlines()
    assert [line for line in drawn.splitlines() if "seed" in line] == [".option seed=11"]
    nominal = blocks.with_mismatch(drawn, None)
    assert ".param MC_MM_SWITCH=0" in nominal.splitlines()
    assert "seed" not in nominal
    assert ".param vdd=1.8" in nominal.splitlines()


def test_header_without_switch_refused():
    text = (CASES / "blocks_header.spice").read_text()
    with pytest.raises(spice.SimulationError, match="MC_MM_SWITCH"):
        blocks.with_mismatch(text.replace(".param MC_MM_SWITCH=0\n", ""), 11)
    with pytest.raises(spice.SimulationError, match="MC_MM_SWITCH"):
        blocks.with_mismatch(text + ".param MC_MM_SWITCH=1\n", 11)


# noise log

def test_noise_read_from_log():
    log = (CASES / "blocks_noise.log").read_text()
    assert blocks.noise_from_log(log) == pytest.approx(59.215683424e-6)


def test_noise_missing_or_garbled_refused():
    with pytest.raises(spice.SimulationError, match="noise_uv"):
        blocks.noise_from_log((CASES / "blocks_noise_missing.log").read_text())
    with pytest.raises(spice.SimulationError, match="not a number"):
        blocks.noise_from_log((CASES / "blocks_noise_garbled.log").read_text())
    with pytest.raises(spice.SimulationError, match="out of range"):
        blocks.noise_from_log("integration_ns = 0.0\nnoise_uv = 59.2\n")
    with pytest.raises(spice.SimulationError, match="out of range"):
        blocks.noise_from_log("integration_ns = 3.9\nnoise_uv = nan\n")


# sampler time constant

def exponential_step(tau, start=1e-9, level=0.6, step=5e-3, spacing=0.01e-9, stop=4e-9):
    time = numpy.arange(0.0, stop, spacing)
    plate = level - step * numpy.where(time < start, 1.0, numpy.exp(-(time - start) / tau))
    return time, plate


def test_time_constant_of_known_exponential():
    for tau in (0.1e-9, 0.3e-9):
        time, plate = exponential_step(tau)
        assert blocks.time_constant(time, plate, 1e-9, 0.6, 5e-3) == pytest.approx(tau, rel=2e-3)
    # uneven steps, as a transient takes them
    time, plate = exponential_step(0.3e-9)
    keep = numpy.r_[0:100, 100:200:7, 200:len(time):3]
    assert blocks.time_constant(time[keep], plate[keep], 1e-9, 0.6, 5e-3) == pytest.approx(0.3e-9, rel=0.02)


def test_time_constant_without_step_refused():
    time, plate = exponential_step(0.3e-9)
    with pytest.raises(spice.SimulationError, match="never reaches"):
        blocks.time_constant(time, numpy.full_like(time, 0.595), 1e-9, 0.6, 5e-3)
    with pytest.raises(spice.SimulationError, match="sits at"):
        blocks.time_constant(time, numpy.full_like(time, 0.6), 1e-9, 0.6, 5e-3)
    with pytest.raises(spice.SimulationError, match="sits at"):
        blocks.time_constant(time, plate, 1e-9, 0.9, 5e-3)
    with pytest.raises(spice.SimulationError, match="does not span"):
        blocks.time_constant(time, plate, 5e-9, 0.6, 5e-3)


def test_sampler_steps_land_on_each_input():
    inputs = [0.0, 0.3, 1.2]
    wave, starts = blocks.sampler_wave(inputs)
    words = wave.split()
    time, volts = numpy.array(words[0::2], dtype=float), numpy.array(words[1::2], dtype=float)
    assert numpy.all(numpy.diff(time) > 0)
    for start, level in zip(starts, inputs):
        assert numpy.interp(start - blocks.SAMPLER_HOLD / 2, time, volts) == pytest.approx(level - 5e-3)
        assert numpy.interp(start, time, volts) == pytest.approx(level - 5e-3)
        assert numpy.interp(start + blocks.SAMPLER_EDGE, time, volts) == pytest.approx(level)
        assert numpy.interp(start + blocks.SAMPLER_HOLD * 0.99, time, volts) == pytest.approx(level)
        dense = time[(time > start) & (time < start + blocks.SAMPLER_WINDOW)]
        assert numpy.max(numpy.diff(dense)) <= blocks.SAMPLER_FINE * 1.001


def test_plate_taus_read_each_plate_and_refuse_missing_one():
    time, nine = exponential_step(0.3e-9)
    _, six = exponential_step(0.2e-9)
    table = {"time": time, "v(bp9)": nine, "v(bp6)": six}
    taus = blocks.plate_taus(table, [1e-9], [0.6])
    assert taus["bp9"][0] == pytest.approx(0.3e-9, rel=2e-3)
    assert taus["bp6"][0] == pytest.approx(0.2e-9, rel=2e-3)
    del table["v(bp6)"]
    with pytest.raises(spice.SimulationError, match="bp6"):
        blocks.plate_taus(table, [1e-9], [0.6])


# held preamp

def test_balance_finds_the_crossing_of_the_drain_currents():
    step = blocks.PREAMP_STEP
    assert blocks.balance(-1e-6, 1e-6) == pytest.approx(0.0, abs=1e-12)
    # a gap rising from -1 to +3 crosses a quarter of the way from -step to +step
    assert blocks.balance(-1e-6, 3e-6) == pytest.approx(-step / 2)
    assert blocks.balance(3e-6, -1e-6) == pytest.approx(step / 2)


@pytest.mark.parametrize("low, high", [(1e-6, 1e-6), (float("nan"), 1e-6), (1e-6, 1.01e-6)])
def test_balance_refuses_no_crossing_or_a_far_one(low, high):
    with pytest.raises(ValueError):
        blocks.balance(low, high)


def test_preamp_deck_holds_every_preamp_and_prints_both_sides():
    deck = blocks.preamp_deck(3, (0.5, 0.6))
    assert deck.count("sar_comp") == 3
    assert "rholdt2 xcomp2.idle 0 1" in deck
    assert "alter vinp dc = 0.499000" in deck and "alter vinn dc = 0.501000" in deck
    assert "alter vinp dc = 0.601000" in deck and "alter vinn dc = 0.599000" in deck
    assert "print gap2_1_high" in deck and deck.count(" op") + deck.count("\nop") == 4


def test_preamp_thresholds_read_every_gap(tmp_path, monkeypatch):
    log = "\n".join(f"gap{index}_{mode}_{side} = {value:e}" for index in range(2) for mode in range(2)
                    for side, value in (("low", -1e-6), ("high", 3e-6)))
    monkeypatch.setattr(blocks.spice, "run", lambda *arguments: log)
    found = blocks.preamp_thresholds(tmp_path, "pre", tmp_path / "header.spice", 2, (0.5, 0.6))
    assert found == [[pytest.approx(-1e-3)] * 2] * 2
    monkeypatch.setattr(blocks.spice, "run", lambda *arguments: log.replace("gap1_1_high", "gap1_1_hi"))
    with pytest.raises(blocks.spice.SimulationError):
        blocks.preamp_thresholds(tmp_path, "pre", tmp_path / "header.spice", 2, (0.5, 0.6))
