#!/usr/bin/env python3
import argparse
import importlib.util
import sys
import tempfile
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import draws  # noqa: E402
from soatrim import dc, model  # noqa: E402

SIZE = (8, 5)
DPI = 100
SNDR_LIMIT_DB = 56
DECISION_LIMIT_NS = 12
BOUNDARY_LIMIT_LSB = 0.25
PERCENT = 10


def bench_module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_folder(runs, name, bench, corner):
    """The folder of one signoff sim run, as made with --out RUNS/NAME."""
    folder = Path(runs) / name / "spec" / bench / corner
    if not folder.is_dir():
        raise ValueError(f"{folder} is missing: the run of {bench} at {corner} has not been made")
    return folder


def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None}, pil_kwargs={"optimize": True})
    plt.close(figure)
    print(f"{path}: {Path(path).stat().st_size} bytes")


def model_run(runs):
    folder = run_folder(runs, "model", "model", "typical")
    results = draws.read_draws(folder / "draws.txt")
    if len(results) != model.DRAWS:
        raise ValueError(f"{folder / 'draws.txt'} holds {len(results)} draws, not {model.DRAWS}")
    parameters = model.load_parameters(folder / "parameters.json")
    typical = model.load_parameters(folder / "parameters_typical.json")
    return results, parameters, typical


def linearity_plot(results, parameters, path):
    chosen = draws.pick(results, PERCENT)
    codes, dnl, inl = draws.linearity(chosen, parameters)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.vlines(codes, 0, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, inl, linewidth=0.8)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    lower.set_xlim(0, 1023)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    upper.set_title(f"Model draw {chosen.index} (10th percentile of SNDR, {chosen.sndr:.2f} dB), "
                    f"trim code {chosen.trim_code}, typical")
    figure.tight_layout()
    save(figure, path)
    return chosen, float(numpy.max(numpy.abs(dnl))), float(numpy.max(numpy.abs(inl)))


def sndr_plot(results, parameters, typical, path):
    chosen = draws.pick(results, PERCENT)
    with tempfile.TemporaryDirectory() as folder:
        record = draws.replay(chosen, parameters, typical, folder)
    frequencies, levels = draws.spectrum(record)
    replayed = model.sndr(record, model.SINE_CYCLES)
    values = [result.sndr for result in results]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [2, 3]})
    left.hist(values, bins=20, color="tab:blue", edgecolor="white", linewidth=0.5)
    left.axvline(SNDR_LIMIT_DB, color="tab:red", linewidth=1.2, label=f"limit {SNDR_LIMIT_DB} dB")
    left.axvline(chosen.sndr, color="black", linestyle="--", linewidth=1, label=f"p10 {chosen.sndr:.2f} dB")
    left.set_xlabel("SNDR (dB)")
    left.set_ylabel(f"Draws of {len(values)}")
    left.legend(loc="upper left", fontsize=8)
    left.set_title("Model, typical", fontsize=10)

    right.plot(frequencies / 1e3, levels, linewidth=0.5)
    right.set_xlim(0, frequencies[-1] / 1e3)
    right.set_ylim(-140, 5)
    right.set_xlabel(f"Frequency (kHz), input at {model.SINE_CYCLES / (len(record) * model.FRAME) / 1e3:.1f} kHz")
    right.set_ylabel("Level (dBFS)")
    right.set_title(f"Draw {chosen.index}: {len(record)} samples at 1 MS/s, SNDR {chosen.sndr:.2f} dB", fontsize=10)
    for axes in (left, right):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)
    return chosen, replayed, min(values), model.percentile(values, 50)


def boundary_plot(runs, path, held=dc.TYPICAL_TRIM_CODE):
    codes_bench = bench_module("dac_codes")
    line, steps = codes_bench.read_table(run_folder(runs, "dac_codes", "dac_codes", "typical") / "boundary.txt")
    codes = sorted(line)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(-BOUNDARY_LIMIT_LSB, BOUNDARY_LIMIT_LSB, color="tab:green", alpha=0.15,
                 label=f"±{BOUNDARY_LIMIT_LSB} LSB")
    axes.plot(codes, [line[code] for code in codes], linewidth=1, label="Model from the array's capacitances")
    axes.plot(list(steps), list(steps.values()), "o", color="tab:red", markersize=5,
              label="Plate steps, extracted DAC")
    axes.axvline(held, color="grey", linestyle=":", linewidth=1, label=f"code {held}, held by the converter benches")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, codes[-1])
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Boundary weight error (LSB)")
    axes.set_title("Boundary weight error against trim code, extracted DAC, typical")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=9)
    figure.tight_layout()
    save(figure, path)
    inside = [code for code in codes if abs(line[code]) <= BOUNDARY_LIMIT_LSB]
    return line, steps, codes_bench.worst_difference(line, steps), inside


def decision_plot(runs, path):
    comp = bench_module("comp_decision")
    figure, axes = plt.subplots(figsize=SIZE)
    colours = {"typical": "tab:blue", "slow_cold": "tab:red"}
    found = {}
    for row, (corner, colour) in enumerate(colours.items()):
        table = comp.read_table(run_folder(runs, f"comp_decision_{corner}", "comp_decision", corner)
                                / "decisions.txt")
        found[corner] = table
        for polarity, style, sign in (("pos", "o-", "+"), ("neg", "s--", "−")):
            pairs = [(value, time) for value, time in table[polarity] if time is not None]
            axes.plot([value for value, _ in pairs], [time for _, time in pairs], style, color=colour,
                      markersize=4, linewidth=1, label=f"{corner}, {sign}")
            against = [value for value, time in table[polarity] if time is None]
            if against:
                axes.plot(against, [0.6 + 0.7 * row] * len(against), "x", color=colour, markersize=7,
                          label=f"{corner}, {sign} wrong way")
    axes.axhline(DECISION_LIMIT_NS, color="black", linestyle=":", linewidth=1.2,
                 label=f"limit, 1 mV at slow_cold")
    axes.set_xscale("log")
    axes.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.set_ylim(0, 16)
    axes.set_xlabel("|TOPP − TOPN| at the strobe (mV)")
    axes.set_ylabel("Clock to output (ns)")
    axes.set_title("Comparator decision time after an opposite decision, extracted comparator")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=3, framealpha=1)
    figure.tight_layout()
    save(figure, path)
    return found


def ripple_plot(runs, path):
    bench = bench_module("ripple_delay")
    changes = bench.read_table(run_folder(runs, "ripple_delay", "ripple_delay", "typical") / "ripple.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(list(changes), list(changes.values()), "o-", markersize=4, linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Ripple delay from the frame's start (ns)")
    axes.set_ylabel("Change of TOPP − TOPN at the MSB decision (mV)")
    axes.set_title("50 mV p-p 37 MHz square ripple on VDDA and VDDD through 1 Ω, code 512, typical", fontsize=11)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    save(figure, path)
    return bench.worst(changes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from the runs of make datasheet-plots.")
    parser.add_argument("runs", type=Path, help="folder of the runs, each made with signoff sim --out RUNS/NAME")
    parser.add_argument("out", type=Path, help="folder of the PNG files")
    arguments = parser.parse_args(argv)
    runs, out = arguments.runs, arguments.out

    results, parameters, typical = model_run(runs)
    chosen, worst_dnl, worst_inl = linearity_plot(results, parameters, out / "model_linearity.png")
    print(f"* p10 draw {chosen.index}, trim code {chosen.trim_code}: SNDR {chosen.sndr:.2f} dB, "
          f"largest DNL {worst_dnl:.3f} LSB, largest INL {worst_inl:.3f} LSB")
    chosen, replayed, lowest, median = sndr_plot(results, parameters, typical, out / "model_sndr.png")
    print(f"* SNDR of {len(results)} draws: lowest {lowest:.2f} dB, median {median:.2f} dB, "
          f"p10 {chosen.sndr:.4f} dB (draw {chosen.index}), {replayed:.4f} dB from its record made again")

    line, steps, difference, inside = boundary_plot(runs, out / "dac_boundary_error.png")
    print("* plate steps " + " ".join(f"{code}:{value:+.3f}" for code, value in steps.items())
          + f" LSB; model within ±{BOUNDARY_LIMIT_LSB} LSB at codes {inside[0]} to {inside[-1]}; "
          f"model against plate steps at most {difference:.3f} LSB" if inside else "* model never within the band")

    found = decision_plot(runs, out / "comp_decision.png")
    for corner, table in found.items():
        print(f"* {corner}: " + "; ".join(
            f"{polarity} " + " ".join(f"{value:.2f}:{'wrong' if time is None else f'{time:.2f}'}"
                                      for value, time in pairs) for polarity, pairs in table.items()) + " mV:ns")

    delay, change = ripple_plot(runs, out / "ripple_delay.png")
    print(f"* ripple: largest change {change:+.3f} mV at {delay:.0f} ns")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)
