import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path[:0] = [str(ROOT / "tests"), str(ROOT)]
from test_trim import code_file, convert, fit_inputs
from soatrim.trim import CodeFile, boundary_inputs, write_code_file
cases = ROOT / "tests" / "cases"
write_code_file(cases / "trim_first.codes", code_file(48, boundary_inputs(), shift=0.2))
write_code_file(cases / "trim_second.codes", code_file(80, boundary_inputs(), shift=-0.15))
for name, fraction in (("fit_low.codes", 0.05), ("fit_high.codes", 0.95)):
    inputs = fit_inputs(fraction)
    write_code_file(cases / name, CodeFile(inputs, 64, [convert(v, 0.0, shift=2.3, gain=1.004) for v in inputs]))
lines = (cases / "trim_first.codes").read_text().split("\n")
# truncated after ten records
(cases / "trim_truncated.codes").write_text("\n".join(lines[:13]) + "\n")
# records 3 and 4 swapped
swapped = lines.copy(); swapped[6], swapped[7] = swapped[7], swapped[6]
(cases / "trim_reordered.codes").write_text("\n".join(swapped))
# one digit of record 9's code changed
changed = lines.copy()
head, code = changed[12].rsplit(" ", 1)
changed[12] = head + " " + code[:-1] + str((int(code[-1]) + 1) % 10)
(cases / "trim_changed_digit.codes").write_text("\n".join(changed))
