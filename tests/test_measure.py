import numpy
import pytest

from soatrim import converter, dc, ripple, spice, sweep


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


def table_of(columns, stop, step=0.1e-9):
    """A table sampled every step seconds with each column a function of time."""
    time = numpy.arange(0.0, stop, step)
    return {"time": time, **{name: function(time) for name, function in columns.items()}}


def test_vcm_error_read_at_each_sampling_instant():
    instants = converter.sampling_instants(3)
    assert instants[0] == pytest.approx(converter.FIRST_FALL + 2 * converter.PERIOD)
    assert instants[2] - instants[1] == pytest.approx(converter.FRAME)
    # VCM falls 1 mV per frame from 0.6 V, and VREF sits 2 mV under 1.2 V
    table = table_of({"v(xadc.vcm)": lambda t: 0.6 - 1e-3 * (t - instants[0]) / converter.FRAME,
                      "v(vref)": lambda t: 1.198 + 0 * t}, instants[-1] + 10e-9)
    errors = converter.vcm_errors(table, 3)
    assert errors == pytest.approx([1e-3, 0.0, -1e-3], abs=1e-6)
    with pytest.raises(spice.SimulationError, match="sampling instant"):
        converter.vcm_errors(table, 4)


def decision_table(codes, residue):
    """TOPP - TOPN before each decision: +residue where the bit is cleared, -residue where it is kept."""
    stop = converter.stop_time(len(codes))
    time = numpy.arange(0.0, stop, 0.5e-9)
    top = numpy.zeros_like(time)
    for frame, code in enumerate(codes):
        for bit, seconds in converter.decision_instants(frame):
            near = numpy.abs(time - seconds) < 2e-9
            top[near] = -residue if code >> bit & 1 else residue
    return {"time": time, "v(xadc.topp)": 0.6 + top, "v(xadc.topn)": numpy.full_like(time, 0.6)}


def test_decisions_pair_each_bit_with_its_instant():
    instants = converter.decision_instants(1)
    assert instants[0] == (9, pytest.approx(converter.FIRST_FALL + converter.FRAME + 3.5 * converter.PERIOD - 1e-9))
    assert instants[-1][0] == 0
    assert instants[-1][1] - instants[0][1] == pytest.approx(9 * converter.PERIOD)
    codes = [0b1100000000, 0b0000000101]
    found = converter.decisions(decision_table(codes, 1e-3), codes)
    assert len(found) == 20
    assert [bit for _, bit in found] == [1, 1] + [0] * 8 + [0] * 7 + [1, 0, 1]
    assert found[0][0] == pytest.approx(-1e-3)
    assert found[2][0] == pytest.approx(1e-3)
    assert converter.decision_overlap(found) == pytest.approx(-2e-3)


def test_decision_overlap_either_order():
    # one kept bit at +0.3 mV against cleared bits from +0.1 mV
    found = [(-1e-3, 1), (3e-4, 1), (1e-4, 0), (2e-3, 0)]
    assert converter.decision_overlap(found) == pytest.approx(2e-4)
    assert converter.decision_overlap(list(reversed(found))) == pytest.approx(2e-4)
    with pytest.raises(ValueError):
        converter.decision_overlap([(1e-3, 0), (2e-3, 0)])


def test_decisions_refuse_a_short_run():
    codes = [5, 6]
    table = decision_table(codes, 1e-3)
    short = {name: column[table["time"] < converter.FIRST_FALL + 1.5 * converter.FRAME] for name, column in table.items()}
    with pytest.raises(spice.SimulationError, match="decision"):
        converter.decisions(short, codes)


def test_vcm_split_at_first_large_step():
    lsb = dc.LSB
    runs = [([0.1, 0.1 + lsb / 8, 0.1 + lsb / 4], [1e-3, 2e-3, 3e-3]),
            ([0.0, 0.6, 0.6], [4e-3, 40e-3, 30e-3])]
    steady, stepped = dc.vcm_by_step(runs, 2 * lsb)
    assert steady == [1e-3, 2e-3, 3e-3, 4e-3]
    # the frame after the step stays with the stepped ones, since VCM recovers over microseconds
    assert stepped == [40e-3, 30e-3]
    steady, stepped = dc.vcm_by_step(list(reversed(runs)), 2 * lsb)
    assert sorted(steady) == [1e-3, 2e-3, 3e-3, 4e-3]
    with pytest.raises(ValueError):
        dc.vcm_by_step([([0.1, 0.2], [1e-3])], 2 * lsb)


def test_start_state_is_the_tracking_pattern():
    lines = converter.start_state(0.3).splitlines()
    assert ".ic v(xadc.vcm)={vref/2}" in lines
    assert ".ic v(xadc.bp9)=0.3000000" in lines
    assert ".ic v(xadc.bp6)=0.3000000" in lines
    assert ".ic v(xadc.bp5)={vref}" in lines
    assert ".ic v(xadc.bp4)=0" in lines
    assert ".ic v(xadc.bp0)=0" in lines
    assert len([line for line in lines if "v(xadc.bp" in line]) == 10


def test_run_stops_after_the_last_eoc():
    # the last code is published at fall 0 of the frame after it and held for one period
    stop = converter.stop_time(8)
    assert stop > converter.FIRST_FALL + 8 * converter.FRAME + converter.PERIOD
    assert stop < converter.FIRST_FALL + 8 * converter.FRAME + 2 * converter.PERIOD


def test_sweep_cases_read_by_delay():
    log = "case00 = -6.75e-04\ncase01 = -5.30e-05\ncase02 = -7.00e-04\n"
    clean, values = sweep.read_cases(log, [16e-9, 2e-9])
    assert clean == pytest.approx(-6.75e-4)
    assert values == {16e-9: pytest.approx(-5.30e-5), 2e-9: pytest.approx(-7.00e-4)}


def test_sweep_case_missing_repeated_or_garbled_refused():
    with pytest.raises(spice.SimulationError, match="case02"):
        sweep.read_cases("case00 = 1e-4\ncase01 = 2e-4\n", [16e-9, 2e-9])
    with pytest.raises(spice.SimulationError, match="case01"):
        sweep.read_cases("case00 = 1e-4\ncase01 = 2e-4\ncase01 = 3e-4\n", [16e-9])
    with pytest.raises(spice.SimulationError, match="not a number"):
        sweep.read_cases("case00 = 1e-4\ncase01 = failed\n", [16e-9])


def test_sweep_ripple_keeps_its_phase_to_frame_zero():
    period = 1 / 37e6
    for delay in (0.0, 16e-9, 27e-9):
        start = sweep.ripple_start(delay, 37e6)
        converter_start = converter.CLOCK_FALL + delay - converter.FIRST_FALL
        periods = (start - sweep.FRAME_START - converter_start) / period
        assert periods == pytest.approx(round(periods), abs=1e-9)
        assert 0 <= start and sweep.SAMPLING - start >= sweep.RIPPLE_LEAD


def test_sweep_front_end_drops_the_controller():
    text = (spice.ROOT / "spice/sar_adc.spice").read_text()
    front = sweep.front_end(text)
    assert front.splitlines()[0].split()[-len(sweep.FRONT_PORTS):] == sweep.FRONT_PORTS
    assert "RST_N" not in front.splitlines()[0] and "DOUT9" not in front
    assert not any(line.split()[0].lower().startswith(("a", ".model")) for line in front.splitlines() if line)
    assert "xbts l_ts VSS VSS VDDD VDDD ts sky130_fd_sc_hd__buf_1" in front
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        sweep.front_end(text.replace("sar_adc", "sar_top"))
    with pytest.raises(spice.SimulationError, match="l_ts"):
        sweep.front_end(text.replace("xbts l_ts", "xbts l_tsx"))


def test_sweep_front_end_refuses_an_undriven_controller_line():
    text = (spice.ROOT / "spice/sar_adc.spice").read_text()
    extra = text.replace("+ [l_ts l_sb cen ", "+ [l_ts l_sb cen l_spare ").replace(
        "xbts l_ts VSS", "xbspare l_spare VSS VSS VDDD VDDD spare sky130_fd_sc_hd__buf_1\nxbts l_ts VSS")
    with pytest.raises(spice.SimulationError, match="l_spare"):
        sweep.front_end(extra)
    with pytest.raises(spice.SimulationError, match="no sar_adc_out"):
        sweep.front_end(text.replace("] sar_adc_out", "] sar_adc_outx"))


def test_sweep_lines_start_in_tracking_and_apply_the_msb_trial():
    sources = dict(line.split(" ", 1) for line in sweep.line_sources().splitlines() if line.startswith("v"))
    assert sources["vl_upn5"].startswith("l_upn5_src 0 pwl(0 0 ")
    assert sources["vl_upn9"].startswith("l_upn9_src 0 pwl(0 {vdd} ")
    assert sources["vl_upn8"] == "l_upn8_src 0 {vdd}"
    assert sources["vl_dn9"] == "l_dn9_src 0 0"
    assert sources["vl_dn4"] == "l_dn4_src 0 {vdd}"
    assert sources["vl_dn5"].startswith("l_dn5_src 0 pwl(0 0 ")
    changes = {net: float(text.split()[4]) for net, text in sources.items() if "pwl" in text}
    fall = sweep.FRAME_START + 3 * converter.PERIOD
    assert changes["vl_ts"] < changes["vl_sb"] < changes["vl_upn9"] == pytest.approx(fall + sweep.LINE_START_FALL)
    assert changes["vl_sb"] < sweep.DECISION


def test_sweep_deck_runs_each_case_once_after_its_own_ripple():
    text = sweep.deck(0.6, 64, [16e-9, 2e-9])
    control = text[text.index(".control"):]
    assert control.count("\ntran ") == 3
    assert [line.split()[2] for line in control.splitlines() if line.startswith("meas")] == ["case00", "case01", "case02"]
    alters = [line for line in control.splitlines() if line.startswith("alter @vripa")]
    assert alters[0].split()[4:6] == ["-0.0", "0.0"] and alters[1].split()[4:6] == ["-0.025", "0.025"]
    assert "d_cosim" not in text and "sar_front" in text
