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

Every figure below comes from the schematic (no block is drawn yet) and was made by `signoff run signoff/soatrim.toml` inside `bash .ci/run` on a clean clone of commit d0937b2, on 8 cores. In that commit the ripple sweep read all ten decisions at each delay; it now reads the MSB decision only, which can change the four delays chosen and so the ripple figures. The slow_cold runs of adc_dc and adc_ripple did not finish within their 60-minute limit, so those cells read not finished. Residuals are after the production trim (code found at typical and held) and the two-point fit, at inputs placed on fitted code centres.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical, conversion (range residual) | 1 LSB typical, 1.5 LSB | 0.00 LSB | not finished | 1.00 LSB | adc_dc |
| boundary_residual_typical, boundary_residual | 1 LSB typical, 1.5 LSB | 0.00 LSB | not finished | 0.00 LSB | adc_dc |
| code at 0 V and 1.2 V (no clipping) | inside 0 to 1023 | 32, 991 | not finished | 32, 995 | adc_dc |
| dac_trimmed_error | 0.25 LSB | 0.006 LSB | 0.056 LSB | 0.090 LSB | dac_trim |
| dac_trimmed_error_mismatch (10 draws, code per draw) | 0.25 LSB | 0.003 to 0.049 LSB | | | dac_trim |
| dac_untrimmed_error (printed, mid code 64) | | -0.006 LSB | 0.056 LSB | -0.090 LSB | dac_trim |
| held-code drift (printed) | | | +0.062 LSB | -0.083 LSB | dac_trim |
| unit_capacitor | 20 fF at least | 22.45 fF | 26.48 fF | 18.88 fF | dac_trim |
| trim_reach_low, trim_reach_high | 4 Cu at least | 7.75, 7.65 Cu | 7.91, 7.56 Cu | 7.55, 7.78 Cu | dac_trim |
| trim_step | 0.2 Cu | 0.124 Cu | 0.124 Cu | 0.124 Cu | dac_trim |
| comparator_decision (1 mV, worse polarity) | 12 ns at slow_cold | | 4.63 ns | | comp_delay |
| ripple_shift, ripple_shift_stretch | 1 LSB, 0.5 LSB stretch | 0.25 LSB | not finished | 0.375 LSB | adc_ripple |
| ripple_shift_mismatch (4 draws at typical) | 1 LSB | 0.625, 0.375, 0.500, 0.375 LSB | | | adc_ripple |
| analog_current (VDDA 7.05 uA, VREF 3.17 uA; VDDD 1.57 uA reported) | 30 uA at typical | 10.2 uA | | | adc_power |
| sample_tau_max, sample_tau_spread (project rows) | 2 ns, 0.5 ns | 0.12, 0.04 ns | 0.39, 0.32 ns | 0.10, 0.02 ns | sample_tau |
| logic_bench_failures, logic_bench_conversions | 0, 1024 at least | 0, 2064 | | | logic_bench (Icarus) |
| logic_reset_unknown | 0 | 0 | | | logic_reset (Icarus) |

The model rows (model_sndr, model_agreement and the stretch DNL row), the controller's OpenROAD flow rows and every extracted-layout figure but the comparator's are not built yet and stand in `signoff/pending` with the DAC layout and the two faults that wait for them. The mismatch draws of adc_ripple exceed the 0.5 LSB stretch goal in one draw (0.625 LSB). comp_delay at fast_hot is not a row of the specification and was not run there. The comparator's offset at fast_hot, made by its kickback through the plate drivers, is now held to +0.52 mV by a delayed preamp reset (doc/failures.rst), and comp_delay decides all four strobes at every corner on the schematic (4.91 ns at slow_cold, 2.36 ns at typical, 1.52 ns at fast_hot, `signoff sim signoff/soatrim.toml comp_delay --schematic`). The figures of the table come from the schematic, and the converter benches now simulate the extracted comparator instead (next table).

The extracted comparator gives the following figures, from `signoff run signoff/sar_comp.toml` (slow_cold row) and from `signoff sim signoff/soatrim.toml BENCH --corner CORNER --samples 0` with its layout in the converter benches (the other rows). The whole configuration has not been run with it.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| comparator_decision_extracted, comparator_decision (1 mV, worse polarity) | 12 ns at slow_cold | 5.40 ns | 9.97 ns | 3.83 ns | comp_delay |
| comp_wrong_decisions | 0 | 0 | 0 | 0 | comp_delay |
| analog_current (VDDA 20.5 uA, VREF 2.29 uA; VDDD 1.89 uA reported) | 30 uA at typical | 22.8 uA | | | adc_power |

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). It runs every bench of `signoff/soatrim.toml` at the typical, slow_cold and fast_hot corners and in short fixed-seed mismatch runs, and holds each figure to the locked rows of `signoff/soatrim.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then every row, cell, layout and fault that is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine of the project's kind, from the repository root, the main job (a transistor-level conversion of DC inputs at typical, with the Cd2 trim found by the production procedure and applied) is run by

    python3 -m pip install -r requirements.txt && make && signoff sim signoff/soatrim.toml adc_dc --corner typical

and the tests pass with

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` installs what it needs, builds everything, runs the tests and `signoff run` on every configuration, and prints the pending list.

## Simulation cost

One simulated microsecond of the whole converter (every block on transistors, the controller through d_cosim, ngspice at reltol=1e-4 on one thread) cost 37.6 CPU seconds at typical in a six-conversion deck of `soatrim/converter.py` (240 s for 6.385 us), measured while the machine ran about 24 other ngspice processes. Before the tolerance was tightened, a six-conversion deck on a lightly loaded machine took 69.6 s for 6.38 us (10.9 s/us), and the tighter tolerance costs about half as much again, so a quiet machine should give about 16 s/us. This figure has not been measured on a quiet machine.

The whole `signoff run` of `bash .ci/run` on commit d0937b2, on 8 cores, took 93 minutes (00:13 to 01:46) and ended in SIGNOFF FAIL, because adc_dc and adc_ripple at slow_cold had not finished within their 60-minute limit. Their limit is now 100 minutes and the ripple sweep is shorter, but that configuration has not yet been run whole. adc_ripple dominates it (three corners and four mismatch draws, each with a 28-point delay sweep and five runs of eight conversions), followed by adc_dc, which finds the trim code at typical at every corner. This is well beyond the 30 minutes that CI aims at, and a machine with 2 cores would need about four times as long.

## Layout

The comparator is drawn by `layout/sar_comp.tcl` from the kit's device generators in Magic, with the input pair common-centroid, the latch and its loads mirrored inside the pair, the two integration capacitors below the core and the preamp and latch logic below them. `make` writes build/gds/sar_comp.gds and `make sar-comp-png` draws doc/sar_comp_layout.png from it. signoff/sar_comp.toml checks its DRC, LVS and extracted decision time, and signoff/soatrim.toml simulates the comparator from its extraction (4057 um2, 441 fF of wiring). The core and the logic are drawn in separate row pairs, and the pairs of the preamp and latch run on symmetric tracks between supply shields (doc/failures.rst).

## Documents

`doc/design_review.rst` holds the design review's findings with their fixes and the runs that cover them, and `doc/failures.rst` the design failures met on the way.
