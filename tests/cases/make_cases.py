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

# power-up result tables
from soatrim.powerup import ROWS, write_table
figures = {"vcm_settled_from_supplies": (50.512, 50.731), "vcm_settled_from_release": (49.492, 49.711),
           "topp_settled_from_supplies": (50.512, 50.731), "topn_settled_from_supplies": (50.512, 50.731),
           "lsbp_settled_from_supplies": (50.513, 50.732), "lsbn_settled_from_supplies": (50.513, 50.732),
           "first_right_frame": (0, 2), "first_right_from_supplies": (2.233, 4.233),
           "first_right_from_release": (1.213, 3.213), "right_from_frame": (0, 5),
           "steady_code_low": (512, 960), "steady_code_high": (512, 961),
           "vcm_error_at_first_right": (-269.665, -220.104), "ngspice_cpu": (480, 495)}
columns = [[figures[key][index] for key, _, _ in ROWS] for index in range(2)]
table = cases / "powerup_typical.md"
write_table(table, "typical", [0.600625, 1.160625], columns, ["Made up for the tests of the table reader."])
lines = table.read_text().split("\n")
row = next(index for index, line in enumerate(lines) if line.startswith("| first_right_frame"))
(cases / "powerup_garbled.md").write_text("\n".join(lines).replace("| 49.492 |", "| 49.4g2 |"))
(cases / "powerup_short.md").write_text("\n".join(lines[:row] + lines[row + 1:]))
(cases / "powerup_untitled.md").write_text("\n".join(lines[2:]))
(cases / "powerup_fraction.md").write_text("\n".join(lines).replace("| first_right_frame | frame | 0 |",
                                                                     "| first_right_frame | frame | 0.5 |"))
