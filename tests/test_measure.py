import numpy
import pytest

from soatrim import converter, dc, ripple, spice


def table_with(codes, supply=1.8, middle_level=None):
    """EOC pulses 100 ns wide every 1 us, each with its code on DOUT9..DOUT0."""
    time = numpy.arange(0, len(codes) * 1e-6 + 1e-6, 1e-9)
    table = {"time": time, "v(eoc)": numpy.zeros_like(time)}
    for bit in range(10):
        table[f"v(dout{bit})"] = numpy.zeros_like(time)
    for index, code in enumerate(codes):
        pulse = (time >= (index + 0.5) * 1e-6) & (time < (index + 0.6) * 1e-6)
        held = (time >= (index + 0.5) * 1e-6) & (time < (index + 1.5) * 1e-6)
        table["v(eoc)"][pulse] = supply
        for bit in range(10):
            table[f"v(dout{bit})"][held] = supply * (code >> bit & 1)
    if middle_level is not None:
        table["v(dout3)"][:] = middle_level
    return table


def test_codes_read_in_order_and_bit_order():
    codes = [0b1000000001, 0b0000000010, 991]
    assert [code for _, code in spice.read_codes(table_with(codes), 1.8)] == codes


def test_code_read_at_middle_of_pulse():
    (middle, _), = spice.read_codes(table_with([5]), 1.8)
    assert middle == pytest.approx(0.55e-6, abs=2e-9)


def test_bit_between_rails_refused():
    with pytest.raises(spice.SimulationError, match="between the rails"):
        spice.read_codes(table_with([5], middle_level=0.9), 1.8)


def test_missing_column_refused():
    table = table_with([5])
    del table["v(dout7)"]
    with pytest.raises(spice.SimulationError, match="dout7"):
        spice.read_codes(table, 1.8)


def test_garbled_table_refused(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("time v(eoc)\n0 0\n1e-9 zero\n2e-9 0\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(path)
    with pytest.raises(spice.SimulationError, match="missing"):
        spice.read_table(tmp_path / "absent.txt")


def test_measured_values_and_missing_measure():
    log = "decision4            =  1.250000e-03\ndecision5 = -2.5e-04\n"
    assert spice.measured(log, ["decision4", "decision5"]) == {"decision4": 1.25e-3, "decision5": -2.5e-4}
    with pytest.raises(spice.SimulationError, match="decision6"):
        spice.measured(log, ["decision6"])


def test_code_centres_follow_the_fit():
    assert dc.volts_at(32) == pytest.approx(0.5 * dc.LSB)
    assert dc.volts_at(512) == pytest.approx(480.5 * dc.LSB)
    # a gain of 2 puts code 1024 where code 512 sits on the ideal line
    assert dc.centre_of(1024, 2.0, 0.0) == pytest.approx(dc.volts_at(512))
    assert dc.centre_of(515, 1.0, 3.0) == pytest.approx(dc.volts_at(512))
    with pytest.raises(ValueError):
        dc.centre_of(512, 0.0, 0.0)


def test_code_near_stays_inside_range():
    assert dc.centre_of(dc.code_near(0.0, 1.0, 0.0), 1.0, 0.0) >= 0.0
    assert dc.centre_of(dc.code_near(1.2, 1.0, 0.0), 1.0, 0.0) <= 1.2
    assert dc.code_near(0.6, 1.0, 0.0) in (511, 512)


def test_group_spans_one_lsb_around_centre():
    inputs = dc.group(0.6)
    assert len(inputs) == 8
    assert numpy.mean(inputs) == pytest.approx(0.6)
    assert inputs[-1] - inputs[0] == pytest.approx(7 * dc.LSB / 8)


def test_worst_residual_either_order():
    assert dc.worst([0.2, -0.7, 0.5]) == pytest.approx(0.7)
    assert dc.worst([0.5, 0.7, -0.2]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        dc.worst([])


def test_ripple_worst_delays_either_order():
    forward = {1e-9: 0.1, 2e-9: 0.5, 3e-9: 0.3}
    backward = dict(reversed(list(forward.items())))
    assert ripple.worst_delays(forward, 2) == [2e-9, 3e-9]
    assert ripple.worst_delays(backward, 2) == [2e-9, 3e-9]
    with pytest.raises(ValueError):
        ripple.worst_delays(forward, 4)


def test_ripple_disturbance_and_shift_signs():
    clean = {"decision4": 0.010, "decision5": -0.002}
    assert ripple.disturbance(clean, {"decision4": 0.011, "decision5": -0.005}) == pytest.approx(0.003)
    assert ripple.disturbance(clean, {"decision4": 0.007, "decision5": -0.002}) == pytest.approx(0.003)
    with pytest.raises(ValueError):
        ripple.disturbance(clean, {"decision4": 0.0})
    assert ripple.mean_shift([512] * 8, [513] * 4 + [512] * 4) == pytest.approx(0.5)
    assert ripple.mean_shift([513] * 4 + [512] * 4, [512] * 8) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        ripple.mean_shift([512] * 8, [512] * 7)


def test_decision_probes_fall_before_each_rising_edge():
    assert [name for name, _, _ in ripple.decision_probes(edges=(4,))] == ["decision4"]
    probes = ripple.decision_probes()
    assert len(probes) == 10
    first = probes[0][2]
    # rise 4 of frame 0 is 3.5 periods after its fall 0
    assert first == pytest.approx(converter.FIRST_FALL + 3.5 * converter.PERIOD - 1e-9)
    assert probes[1][2] - first == pytest.approx(converter.PERIOD)


def test_input_wave_changes_after_sampling():
    points = [float(word) for word in converter.input_wave([0.1, 0.2]).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [0.1, 0.1, 0.2]
    # frame 0 samples at its fall 2; the next input arrives after its rise 3
    assert times[1] > converter.FIRST_FALL + 3 * converter.PERIOD
    assert times[1] < converter.FIRST_FALL + converter.FRAME


def test_trim_sources_refuse_out_of_range():
    assert "vtrim6 TRIM6 0 {vdd}" in converter.trim_sources(64)
    assert "vtrim0 TRIM0 0 0" in converter.trim_sources(64)
    with pytest.raises(ValueError):
        converter.trim_sources(128)
