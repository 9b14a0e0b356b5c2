from . import converter, trim
from .trim import CODE_OFFSET, LSB, VREF, ideal_code

# code that the production search finds at typical, held at every corner by adc_dc
# benches/adc_trim.py runs the search and prints how far its code lies from this one
TYPICAL_TRIM_CODE = 66

# eight inputs across the range, 0.8 V where the sampling gates are weakest
RANGE_POINTS = [0.0, 0.15, 0.3, 0.45, 0.8, 0.95, 1.05, 1.2]


def volts_at(code):
    """The input at the centre of code on the ideal transfer."""
    return (code - CODE_OFFSET + 0.5) * LSB


def group(centre, count=8, spacing=LSB / 8):
    """A fit group: count inputs spacing apart around centre volts."""
    return [centre + (step - (count - 1) / 2) * spacing for step in range(count)]


def centre_of(code, gain, offset):
    """The input at the centre of code on the fitted line code = gain * ideal_code(v) + offset."""
    if gain <= 0:
        raise ValueError(f"a fitted gain of {gain} cannot place inputs")
    return volts_at((code - offset) / gain)


def code_near(volts, gain, offset, inside=(0.0, VREF)):
    """The code whose fitted centre lies nearest volts and inside the input range."""
    code = round(gain * ideal_code(volts) + offset)
    low, high = inside
    while centre_of(code, gain, offset) < low:
        code += 1
    while centre_of(code, gain, offset) > high:
        code -= 1
    return code


def worst(residuals):
    """The residual of largest magnitude, as a magnitude."""
    if not residuals:
        raise ValueError("no residuals to judge")
    return max(abs(value) for value in residuals)


def vcm_by_step(runs, largest):
    """Split VCM errors into those sampled before and after the first input step above largest volts in each run.

    runs: (inputs, errors) pairs, one error per sampling instant.
    """
    steady, stepped = [], []
    for inputs, errors in runs:
        if len(inputs) != len(errors):
            raise ValueError(f"{len(errors)} VCM errors for {len(inputs)} inputs")
        moved = False
        for index, error in enumerate(errors):
            moved = moved or (index > 0 and abs(inputs[index] - inputs[index - 1]) > largest)
            (stepped if moved else steady).append(error)
    return steady, stepped


class Bench:
    """Runs one converter deck at a time, keeps what every run saw and writes each run's codes as a tester file."""

    def __init__(self, folder):
        self.folder = folder
        self.runs = []
        self.cpu = 0.0
        self.simulated = 0.0

    def convert(self, name, inputs, trim_code, header=None, supply=None):
        run = converter.convert(inputs, trim_code, self.folder, name, header, None, supply)
        self.cpu += run.cpu
        self.simulated += run.simulated
        print(f"* run {name}: {run.simulated * 1e6:.3f} us simulated, {run.cpu:.1f} s CPU")
        self.runs.append((name, inputs, run))
        return run

    def code_file(self, name, inputs, trim_code, header=None, supply=None):
        run = self.convert(name, inputs, trim_code, header, supply)
        path = self.folder / f"{name}.codes"
        trim.write_code_file(path, trim.CodeFile(inputs, trim_code, run.codes))
        return trim.read_code_file(path)

    def print_vcm(self):
        for name, _, run in self.runs:
            print(f"* {name} VCM - VREF/2 at each sampling instant: "
                  f"{' '.join(f'{value * 1e3:+.2f}' for value in run.vcm_error)} mV")

    def print_decisions(self):
        # the comparator's threshold may differ from run to run, so the decisions are judged run by run
        overlaps = {name: converter.decision_overlap(run.decisions) for name, _, run in self.runs}
        print(f"* decision overlap by run: {', '.join(f'{name} {value * 1e3:+.3f}' for name, value in overlaps.items())} mV")
        print(f"decision_overlap_mv = {max(overlaps.values()) * 1e3:.4f}")

    def print_cost(self):
        print(f"* {self.simulated * 1e6:.2f} us simulated in {self.cpu:.0f} s CPU, "
              f"{self.cpu / (self.simulated * 1e6):.2f} s/us")
