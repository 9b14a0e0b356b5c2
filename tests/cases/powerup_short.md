# Power-up at typical

Made up for the tests of the table reader.

| Figure | Unit | 0.600625 V | 1.160625 V |
|---|---|---|---|
| vcm_settled_from_supplies | us | 50.512 | 50.731 |
| vcm_settled_from_release | us | 49.492 | 49.711 |
| topp_settled_from_supplies | us | 50.512 | 50.731 |
| topn_settled_from_supplies | us | 50.512 | 50.731 |
| lsbp_settled_from_supplies | us | 50.513 | 50.732 |
| lsbn_settled_from_supplies | us | 50.513 | 50.732 |
| first_right_from_supplies | us | 2.233 | 4.233 |
| first_right_from_release | us | 1.213 | 3.213 |
| right_from_frame | frame | 0 | 5 |
| steady_code_low | code | 512 | 960 |
| steady_code_high | code | 512 | 961 |
| vcm_error_at_first_right | mV | -269.665 | -220.104 |
| ngspice_cpu | s | 480 | 495 |
