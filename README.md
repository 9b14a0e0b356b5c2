# soatrim

soatrim is a 10-bit, 1 MS/s successive-approximation ADC hard macro for rail telemetry on a sky130 processor die. It converts a core rail between 0 and 1.2 V beside switching logic. A pseudo-differential split MIM DAC samples the input on its bottom plates, a dynamic comparator decides, and a synchronous SAR controller walks the ten bits in thirteen cycles of a 13 MHz clock. The LSB-segment node carries a trimmable capacitor Cd2, set once at production test, which cancels the top-plate parasitic Cp3 that would otherwise bend the weight of the LSB segment.

```
   VIN ---> sar_sample ----+                        +---> sar_comp ---> kit cell ---+
            (lvt gates on  |    BP9..BP6            | TOPP, TOPN                    |
             the MSB plates)v                       |                               v
   VREF --> sar_drv ----> sar_dac (P array, N replica, Cd2 trim bank) <--- TRIM[6:0]
            (split-gate        ^  TS                                      sar_ctrl (SystemVerilog)
             drivers, VCM)     |                                          --> DOUT[9:0], EOC
              ^ UP_N, DN       +----------- kit cells on VDDD <------------ TS, SB, UP_N, DN
```

Every analog block is one hand-written SPICE subcircuit in `spice/`, and `spice/sar_adc.spice` connects them with the controller (`rtl/sar_ctrl.sv`), which the benches simulate in ngspice through d_cosim with Icarus. Each controller output reaches its block through a kit cell on VDDD, and the comparator drives a kit cell.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | input | 0 to 1.2 V | rail under measurement |
| VREF | supply | 1.2 V | reference for the plate drivers and the VCM divider |
| VDDA | supply | 1.62 to 1.98 V | comparator, sampling gates |
| VDDD | supply | 1.62 to 1.98 V | controller and its kit cells |
| VSS | ground | | |
| CLK | input | VDDD | 13 MHz, 50 % duty |
| RST_N | input | VDDD | active low, asynchronous assertion |
| TRIM[6:0] | input | VDDD | static Cd2 code, 0.124 Cu a step, mid code 64 |
| DOUT[9:0] | output | VDDD | result, straight binary, updated at every EOC |
| EOC | output | VDDD | one-cycle pulse at every DOUT update |

An input of 0 V converts to code 32 and 1.2 V to code 992, so 40 mV of headroom is left at each end for offset and gain error. The two-point fit in the host removes both. One LSB is 1.25 mV.

## Results

RESULTS_TABLE

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). It runs every bench of `signoff/soatrim.toml` at the typical, slow_cold and fast_hot corners and in short fixed-seed mismatch runs, and holds each figure to the locked rows of `signoff/soatrim.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then every row, cell, layout and fault that is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine of the project's kind, from the repository root, the main job (a transistor-level conversion of DC inputs at typical, with the Cd2 trim found by the production procedure and applied) is run by

    python3 -m pip install -r requirements.txt && make && signoff sim signoff/soatrim.toml adc_dc --corner typical

and the tests pass with

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` installs what it needs, builds everything, runs the tests and `signoff run` on every configuration, and prints the pending list.

## Simulation cost

COST_TEXT

## Documents

`doc/design_review.rst` holds the design review's findings with their fixes and the runs that cover them, and `doc/failures.rst` the design failures met on the way.
