from .converter import FIRST_FALL, PERIOD

DECISIONS = range(4, 14)


def decision_probes(edges=DECISIONS, before=1e-9):
    """TOPP - TOPN just before decisions of the first frame (rises 4 to 13 after its fall 0)."""
    return [(f"decision{edge}", "v(xadc.topp)-v(xadc.topn)", FIRST_FALL + (edge - 0.5) * PERIOD - before) for edge in edges]


def disturbance(clean, rippled):
    """Largest change of the comparator's input at any decision, in volts, against the run without ripple."""
    if set(clean) != set(rippled) or not clean:
        raise ValueError("the two runs measured different decisions")
    return max(abs(rippled[name] - clean[name]) for name in clean)


def worst_delays(disturbances, count):
    """The count delays with the largest disturbance, largest first."""
    if len(disturbances) < count:
        raise ValueError(f"{len(disturbances)} delays swept, {count} wanted")
    return sorted(disturbances, key=lambda delay: -disturbances[delay])[:count]


def mean_shift(clean, rippled):
    """Shift of the mean code, in LSB."""
    if not clean or len(clean) != len(rippled):
        raise ValueError("the two runs converted different inputs")
    return sum(rippled) / len(rippled) - sum(clean) / len(clean)
