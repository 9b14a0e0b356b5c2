#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from soatrim import dc, spice, sweep

TRIM_CODE = 64
# 1 ns steps over the 27.03 ns ripple period, as adc_ripple sweeps them
DELAYS = [step * 1e-9 for step in range(28)]
COLUMNS = ["delay_ns", "change_mv"]


def write_table(changes, path):
    rows = [" ".join(COLUMNS)] + [f"{delay * 1e9:.3f} {change * 1e3:.5f}" for delay, change in changes.items()]
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    """ripple.txt back into the change of TOPP - TOPN in mV by delay in ns, delays rising."""
    rows = spice.column_rows(path, COLUMNS)
    changes = {}
    for text in rows:
        try:
            delay, change = (float(word) for word in text.split())
        except ValueError:
            raise ValueError(f"{path}: unreadable line {text!r}") from None
        if not (math.isfinite(delay) and math.isfinite(change)) or delay in changes:
            raise ValueError(f"{path}: unreadable line {text!r}")
        changes[delay] = change
    if len(changes) < 2 or list(changes) != sorted(changes):
        raise ValueError(f"{path} does not hold two or more rising delays")
    return changes


def worst(changes):
    """The delay whose change has the largest magnitude, and that change."""
    if not changes:
        raise ValueError("no delays to judge")
    delay = max(changes, key=lambda key: abs(changes[key]))
    return delay, changes[delay]


def main():
    folder = spice.work_folder()
    (clean, swept), cpu = sweep.run(dc.volts_at(512), TRIM_CODE, DELAYS, folder, "sweep")
    changes = {delay: value - clean for delay, value in swept.items()}
    write_table(changes, folder / "ripple.txt")
    delay, change = worst(changes)
    print(f"* {len(DELAYS) + 1} cases in one run, {cpu:.1f} s CPU")
    print(f"* clean TOPP - TOPN at the MSB decision {clean * 1e3:+.4f} mV")
    print(f"sweep_worst_mv = {abs(change) * 1e3:.4f}")
    print(f"sweep_worst_delay_ns = {delay * 1e9:.1f}")
    print(f"sweep_mean_mv = {sum(changes.values()) / len(changes) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        print(f"ripple_delay failed: {error}", file=sys.stderr)
        sys.exit(1)
