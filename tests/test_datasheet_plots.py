import importlib.util
import sys
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from soatrim import model, spice  # noqa: E402
from tests.test_model import ideal  # noqa: E402


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


comp = load("benches/comp_decision.py", "comp_decision")
codes_bench = load("benches/dac_codes.py", "dac_codes")
ripple_bench = load("benches/ripple_delay.py", "ripple_delay")
draws = load("doc/plots/draws.py", "draws")

LOG = (CASES / "comp_decision.log").read_text()
INPUTS = (0.1, 1.0)


# comparator decision times

def test_circuit_keeps_the_testbench_without_its_cell_copies():
    text = comp.circuit((ROOT / "benches" / "comp_delay.sp").read_text())
    assert f".include {spice.STANDARD_CELLS}" in text
    assert "../spice/" not in text and "$PDK_ROOT" not in text
    assert ".param vdd=" not in text
    assert "xcomp topp topn clk out vdda 0 sar_comp" in text
    assert ".control" not in text


def test_circuit_refuses_a_deck_without_its_expected_lines():
    text = (ROOT / "benches" / "comp_delay.sp").read_text()
    with pytest.raises(ValueError):
        comp.circuit(text.replace(".param tc=", ".param vdd=1.8 vref=1.2\n.param tc="))
    with pytest.raises(ValueError):
        comp.circuit(text.replace("sky130_fd_sc_hd.spice", "cells.spice"))
    with pytest.raises(ValueError):
        comp.circuit(text.replace(".control", "* control"))


def test_deck_aims_each_input_at_both_signs():
    text = comp.control((0.1, 50.0))
    assert "let vp3 = $vp1 + (1.000000e-04 - $pos0)/$pos_slope" in text
    assert "let vn3 = $vn1 + (-5.000000e-02 - $neg0)/$neg_slope" in text
    assert "tout_pos_1 when v(out)=$&half rise=1" in text
    assert "tout_neg_1 when v(out)=$&half fall=1" in text


def test_decision_times_of_a_known_log():
    found = comp.decisions(LOG, INPUTS)
    assert found["pos"] == [(pytest.approx(0.1012), pytest.approx(6.0)), (pytest.approx(1.004), pytest.approx(5.4))]
    # the negative strobe at 0.1 mV left out high, so it decided against its input
    assert found["neg"] == [(pytest.approx(0.0995), None), (pytest.approx(1.0003), pytest.approx(5.3))]
    assert comp.wrong(found) == [pytest.approx(-0.0995)]


def test_worse_polarity_is_the_longer_time_in_either_order():
    assert comp.worse_at({"pos": [(1.0, 5.4)], "neg": [(1.0, 5.3)]}, 1.0) == 5.4
    assert comp.worse_at({"pos": [(1.0, 5.3)], "neg": [(1.0, 5.4)]}, 1.0) == 5.4
    with pytest.raises(ValueError):
        comp.worse_at({"pos": [(0.1, 6.0)], "neg": [(0.1, None)]}, 0.1)
    with pytest.raises(ValueError):
        comp.worse_at({"pos": [(1.0, 5.4)], "neg": []}, 1.0)


@pytest.mark.parametrize("old, new", [
    ("tout_pos_1 = 3.5210000000e-07", "tout_pos_1 = 1.0000000000e+09"),     # edge not measured
    ("tout_neg_1 = 7.3660000000e-07", "tout_neg_1 = 7.8000000000e-07"),     # after the strobe's end
    ("tclk_neg_1 = 7.3130000000e-07\n", ""),                                 # missing
    ("input_neg_1 = -1.000300000e-03", "input_neg_1 = -1.0003x"),            # garbled
    ("input_neg_1 = -1.000300000e-03", "input_neg_1 = 1.000300000e-03"),     # wrong sign
    ("input_pos_1 = 1.0040000000e-03", "input_pos_1 = 2.0040000000e-03"),    # off its aim
    ("before_pos_1 = 3.2000000000e-06", "before_pos_1 = 1.8000000000e+00"),  # no opposite decision first
    ("after_pos_1 = 1.8000000000e+00", "after_pos_1 = 0.9000000000e+00"),    # out between the rails
    ("supply_1 = 1.8000000000e+00", "supply_1 = 1.0000000000e+09"),
])
def test_a_missing_or_garbled_decision_is_refused(old, new):
    assert old in LOG
    with pytest.raises(ValueError):
        comp.decisions(LOG.replace(old, new), INPUTS)


def test_decision_table_survives_its_file(tmp_path):
    found = comp.decisions(LOG, INPUTS)
    comp.write_table(found, tmp_path / "decisions.txt")
    back = comp.read_table(tmp_path / "decisions.txt")
    assert back["neg"][0][1] is None
    assert [time for _, time in back["pos"]] == pytest.approx([6.0, 5.4])


@pytest.mark.parametrize("text", [
    "polarity input_mv decision_ns\npos 0.1 6.0\npos 1.0 5.4\nneg 0.1 5.9\nneg 1.0 five\n",
    "polarity input_mv decision_ns\npos 0.1 6.0\npos 1.0 5.4\nneg 0.1 5.9\nsideways 1.0 5.3\n",
    "polarity input_mv decision_ns\npos 0.1 6.0\npos 1.0 5.4\nneg 0.1 wrong\n",
    "polarity input_mv decision_ns\npos 0.1 6.0\npos 1.0 5.4\nneg 0.1 5.9\nneg 1.0 -5.3\n",
    "pos 0.1 6.0\npos 1.0 5.4\nneg 0.1 5.9\nneg 1.0 5.3\n",
])
def test_a_garbled_decision_table_is_refused(text, tmp_path):
    (tmp_path / "decisions.txt").write_text(text)
    with pytest.raises(ValueError):
        comp.read_table(tmp_path / "decisions.txt")
    with pytest.raises(ValueError):
        comp.read_table(tmp_path / "absent.txt")


# boundary weight error by trim code

def steps_and_line():
    line = {code: (code - 60) * 0.02 for code in codes_bench.TRIM_CODES}
    steps = {0: -1.25, 64: 0.05, 127: 1.30}
    return line, steps


def test_boundary_table_survives_its_file(tmp_path):
    line, steps = steps_and_line()
    codes_bench.write_table(line, steps, tmp_path / "boundary.txt")
    back_line, back_steps = codes_bench.read_table(tmp_path / "boundary.txt")
    assert back_line == pytest.approx(line) and back_steps == pytest.approx(steps)
    assert list(back_steps) == [0, 64, 127]


def test_worst_difference_in_either_order():
    line, steps = steps_and_line()
    # model -1.20, 0.08 and 1.34 against -1.25, 0.05 and 1.30
    assert codes_bench.worst_difference(line, steps) == pytest.approx(0.05)
    assert codes_bench.worst_difference(line, dict(reversed(list(steps.items())))) == pytest.approx(0.05)
    with pytest.raises(ValueError):
        codes_bench.worst_difference(line, {})


def test_model_line_of_an_ideal_array_crosses_zero_at_its_centre():
    line = codes_bench.model_line(ideal(centre=64))
    assert line[64] == pytest.approx(0.0, abs=1e-9)
    assert line[0] > 0 > line[127]


@pytest.mark.parametrize("damage", ["drop", "garble", "nan", "header"])
def test_a_damaged_boundary_table_is_refused(damage, tmp_path):
    line, steps = steps_and_line()
    path = tmp_path / "boundary.txt"
    codes_bench.write_table(line, steps, path)
    lines = path.read_text().splitlines()
    if damage == "drop":
        del lines[50]
    elif damage == "garble":
        lines[50] = lines[50].replace(".", ",")
    elif damage == "nan":
        lines[65] = "64 nan 0.05000"
    else:
        lines[0] = "code model"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        codes_bench.read_table(path)
    with pytest.raises(ValueError):
        codes_bench.read_table(tmp_path / "absent.txt")


# ripple delay

def test_ripple_worst_is_the_largest_magnitude_in_either_order():
    changes = {0.0: 0.2e-3, 1e-9: -0.7e-3, 2e-9: 0.5e-3}
    assert ripple_bench.worst(changes) == (1e-9, -0.7e-3)
    assert ripple_bench.worst(dict(reversed(list(changes.items())))) == (1e-9, -0.7e-3)
    with pytest.raises(ValueError):
        ripple_bench.worst({})


def test_ripple_table_survives_its_file(tmp_path):
    ripple_bench.write_table({0.0: 0.2e-3, 1e-9: -0.7e-3}, tmp_path / "ripple.txt")
    assert ripple_bench.read_table(tmp_path / "ripple.txt") == pytest.approx({0.0: 0.2, 1.0: -0.7})


@pytest.mark.parametrize("text", [
    "delay_ns change_mv\n0.000 0.2\n1.000 -0.7x\n",
    "delay_ns change_mv\n1.000 0.2\n0.000 -0.7\n",
    "delay_ns change_mv\n0.000 0.2\n",
    "delay_ns change_mv\n0.000 0.2\n1.000 inf\n",
    "0.000 0.2\n1.000 -0.7\n",
])
def test_a_garbled_ripple_table_is_refused(text, tmp_path):
    (tmp_path / "ripple.txt").write_text(text)
    with pytest.raises(ValueError):
        ripple_bench.read_table(tmp_path / "ripple.txt")
    with pytest.raises(ValueError):
        ripple_bench.read_table(tmp_path / "absent.txt")


# model draws

def result(index, sndr, trim_code=64):
    return model.Result(index=index, trim_code=trim_code, boundary_error=0.01, sndr=sndr, dnl=0.2, gain=1.0,
                        offset=0.0, refused=False)


def test_p10_pick_is_the_nearest_rank_in_either_order():
    # 20 draws: nearest rank 2 of 20, so the second lowest SNDR
    results = [result(index, 60.0 + index * 0.1) for index in range(20)]
    results[7] = result(7, 55.0)
    results[12] = result(12, 57.5)
    assert draws.pick(results, 10).index == 12
    assert draws.pick(list(reversed(results)), 10).index == 12
    shuffled = [results[index] for index in numpy.random.default_rng(1).permutation(20)]
    assert draws.pick(shuffled, 10).index == 12


def test_p10_pick_of_equal_values_takes_the_lowest_draw():
    results = [result(index, 60.0) for index in range(10)]
    assert draws.pick(list(reversed(results)), 10).index == 0


def test_draws_file_is_read_as_written(tmp_path):
    written = [result(0, 58.1234, 63), result(1, 57.5, 70)]
    model.save_results(written, tmp_path / "draws.txt")
    back = draws.read_draws(tmp_path / "draws.txt")
    assert [(item.index, item.trim_code, item.sndr) for item in back] == [(0, 63, 58.1234), (1, 70, 57.5)]


HEAD = "draw trim_code boundary_error_lsb sndr_db dnl_lsb gain offset_lsb refused\n"


@pytest.mark.parametrize("text", [
    HEAD + "0 64 0.01 58.1 0.2 1.0 0.0\n",
    HEAD + "0 64 0.01 58.1x 0.2 1.0 0.0 0\n",
    HEAD + "0 64.5 0.01 58.1 0.2 1.0 0.0 0\n",
    HEAD + "0 64 0.01 nan 0.2 1.0 0.0 0\n",
    HEAD + "0 64 0.01 58.1 0.2 1.0 0.0 2\n",
    HEAD + "0 64 0.01 58.1 0.2 1.0 0.0 0\n0 65 0.01 58.2 0.2 1.0 0.0 0\n",
    HEAD,
    "0 64 0.01 58.1 0.2 1.0 0.0 0\n",
    "draw trim_code boundary_error_lsb sndr_db dnl_lsb gain offset_lsb\n0 64 0.01 58.1 0.2 1.0 0.0\n",
])
def test_a_garbled_draws_file_is_refused(text, tmp_path):
    (tmp_path / "draws.txt").write_text(text)
    with pytest.raises(ValueError):
        draws.read_draws(tmp_path / "draws.txt")
    with pytest.raises(ValueError):
        draws.read_draws(tmp_path / "absent.txt")


def test_spectrum_of_a_known_sine():
    count, cycles = 4096, 2039
    phase = 2 * numpy.pi * cycles * numpy.arange(count) / count
    full = model.SINE_AMPLITUDE / model.LSB
    record = 512 + full * numpy.sin(phase) + 0.5 * full * numpy.sin(3 * phase)
    frequencies, levels = draws.spectrum(record)
    # bin 2039 at 497.8 kHz; the third harmonic folds to bin 3 * 2039 - 4096 = 2021
    assert frequencies[cycles - 1] == pytest.approx(cycles / (count * model.FRAME))
    assert levels[cycles - 1] == pytest.approx(0.0, abs=1e-9)
    assert levels[3 * cycles - count - 1] == pytest.approx(-6.0206, abs=1e-3)
    assert numpy.argmax(levels) == cycles - 1
    with pytest.raises(ValueError):
        draws.spectrum(record[:4])
    with pytest.raises(ValueError):
        draws.spectrum(numpy.where(numpy.arange(count) == 9, numpy.nan, record))


@pytest.fixture(scope="module")
def noisy_draw(tmp_path_factory):
    # noise of half an LSB, so a record drawn from another stream misses the SNDR by more than 0.01 dB
    parameters = ideal(unit_sigma=0.002, noise=600e-6, temperature=300.0, offset_sigma=2e-3)
    folder = tmp_path_factory.mktemp("draw")
    found = model.run_draw(model.draw(5), parameters, parameters, folder)
    # as draws.txt rounds them
    found = replace(found, sndr=round(found.sndr, 4), dnl=round(found.dnl, 4), gain=round(found.gain, 6),
                    offset=round(found.offset, 4))
    return found, parameters


def test_replayed_record_gives_the_draws_sndr(noisy_draw, tmp_path):
    found, parameters = noisy_draw
    record = draws.replay(found, parameters, parameters, tmp_path)
    assert model.sndr(record, model.SINE_CYCLES) == pytest.approx(found.sndr, abs=draws.SNDR_AGREEMENT_DB)
    assert abs(numpy.max(numpy.abs(draws.linearity(found, parameters)[1])) - found.dnl) <= draws.DNL_AGREEMENT_LSB


def test_a_record_from_a_fresh_stream_misses_the_draws_sndr(noisy_draw):
    found, parameters = noisy_draw
    converter = model.Converter(parameters, model.draw(found.index), found.trim_code)
    volts, slopes = model.sine()
    rng = numpy.random.default_rng([model.SEED, found.index, 1])
    fresh = (converter.convert(volts, slopes, rng) - found.offset) / found.gain
    assert abs(model.sndr(fresh, model.SINE_CYCLES) - found.sndr) > draws.SNDR_AGREEMENT_DB


@pytest.mark.parametrize("change", [{"sndr": 0.05}, {"sndr": -0.05}, {"trim_code": 1}])
def test_a_replay_that_misses_its_draw_is_refused(noisy_draw, change, tmp_path):
    found, parameters = noisy_draw
    moved = replace(found, **{name: getattr(found, name) + step for name, step in change.items()})
    with pytest.raises(ValueError):
        draws.replay(moved, parameters, parameters, tmp_path)


def test_linearity_that_misses_its_draw_is_refused(noisy_draw):
    found, parameters = noisy_draw
    with pytest.raises(ValueError):
        draws.linearity(replace(found, dnl=found.dnl + 0.01), parameters)
