from .trim import CODE_OFFSET, LSB, VREF, ideal_code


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
