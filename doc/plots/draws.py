import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from soatrim import model, spice  # noqa: E402

COLUMNS = ["draw", "trim_code", "boundary_error_lsb", "sndr_db", "dnl_lsb", "gain", "offset_lsb", "refused"]
# draws.txt prints SNDR to 4 decimals and DNL to 4
SNDR_AGREEMENT_DB = 0.01
DNL_AGREEMENT_LSB = 1e-4


def read_draws(path):
    """draws.txt of a model run as model.Result entries, in file order."""
    rows = spice.column_rows(path, COLUMNS)
    results = []
    for line in rows:
        words = line.split()
        try:
            if len(words) != len(COLUMNS):
                raise ValueError
            result = model.Result(index=int(words[0]), trim_code=int(words[1]), boundary_error=float(words[2]),
                                  sndr=float(words[3]), dnl=float(words[4]), gain=float(words[5]),
                                  offset=float(words[6]), refused={"0": False, "1": True}[words[7]])
        except (ValueError, KeyError):
            raise ValueError(f"{path}: unreadable line {line!r}") from None
        numbers = (result.boundary_error, result.sndr, result.dnl, result.gain, result.offset)
        if not all(math.isfinite(number) for number in numbers) or result.gain <= 0:
            raise ValueError(f"{path}: unreadable line {line!r}")
        results.append(result)
    if not results:
        raise ValueError(f"{path} holds no draws")
    if len({result.index for result in results}) != len(results):
        raise ValueError(f"{path} holds a draw twice")
    return results


def pick(results, percent):
    """The draw whose SNDR is the nearest-rank percentile; of equal ones, the lowest draw number."""
    value = model.percentile([result.sndr for result in results], percent)
    return min((result for result in results if result.sndr == value), key=lambda result: result.index)


def replay(result, parameters, typical, folder):
    """The sine record of a draw, made again with run_draw's steps and its random stream.

    The trim search and the fit draw from the stream first, so both run again before the sine. Returns
    the fitted record, in ideal codes, with the fit of draws.txt. A record whose trim code or SNDR differs
    from the draw's is refused.
    """
    again, fitted = model.record_draw(model.draw(result.index), parameters, typical, folder)
    if again.trim_code != result.trim_code:
        raise ValueError(f"draw {result.index} trims to code {again.trim_code} here, {result.trim_code} in its run")
    value = model.sndr(fitted, model.SINE_CYCLES)
    if abs(value - result.sndr) > SNDR_AGREEMENT_DB:
        raise ValueError(f"draw {result.index} gives {value:.4f} dB here, {result.sndr:.4f} dB in its run")
    return fitted


def linearity(result, parameters):
    """Codes, DNL and INL of a draw at its trim code; its largest |DNL| must be the one in draws.txt."""
    converter = model.Converter(parameters, model.draw(result.index), result.trim_code)
    codes, dnl, inl = model.linearity(converter, result.gain)
    worst = float(numpy.max(numpy.abs(dnl)))
    if abs(worst - result.dnl) > DNL_AGREEMENT_LSB:
        raise ValueError(f"draw {result.index} has a DNL of {worst:.4f} LSB here, {result.dnl:.4f} LSB in its run")
    return codes, dnl, inl


def spectrum(record, frame=model.FRAME, full_scale=model.SINE_AMPLITUDE / model.LSB):
    """Frequencies in Hz and levels in dBFS up to Nyquist, DC left out, rectangular window.

    full_scale is the amplitude, in the record's units, of a sine over the whole input range. The record
    must be coherent, so each tone falls in one bin.
    """
    record = numpy.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 8 or not numpy.all(numpy.isfinite(record)):
        raise ValueError("the record is not a finite series of 8 samples or more")
    if full_scale <= 0:
        raise ValueError(f"a full scale of {full_scale} gives no level")
    amplitude = 2 * numpy.abs(numpy.fft.rfft(record - record.mean())) / len(record)
    if len(record) % 2 == 0:
        amplitude[-1] /= 2
    frequencies = numpy.arange(len(amplitude)) / (len(record) * frame)
    with numpy.errstate(divide="ignore"):
        levels = 20 * numpy.log10(amplitude / full_scale)
    return frequencies[1:], levels[1:]
