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

While RST_N is low, and until the first frame starts, the controller holds the tracking state: TS high, the sampling gates on, plate 5 at VREF and the other LSB plates at VSS. The arrays and VCM then rest where every frame leaves them, so the first frame after reset draws no charge from VCM. DOUT stays at 0 and EOC low until the first frame has been converted.

## Results

Every figure in the first table comes from the schematic (before any block was drawn) and was made by `signoff run signoff/soatrim.toml` inside `bash .ci/run` on a clean clone of commit d0937b2, on 8 cores. In that commit the ripple sweep read all ten decisions at each delay; it now reads the MSB decision only, which can change the four delays chosen and so the ripple figures. The slow_cold runs of adc_dc and adc_ripple did not finish within their 60-minute limit, so those cells read not finished. Residuals are after the production trim (code found at typical and held) and the two-point fit, at inputs placed on fitted code centres.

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

The model rows (model_sndr, model_agreement and the stretch DNL row) and the controller's OpenROAD flow rows are not built yet and stand in `signoff/pending` with the comparator's layout and the circuit fault that waits for the model. The mismatch draws of adc_ripple exceed the 0.5 LSB stretch goal in one draw (0.625 LSB). comp_delay at fast_hot is not a row of the specification and was not run there. An earlier comp_delay run at fast_hot, made at ngspice's default tolerance, decided +1 mV the wrong way, which was put down to the comparator's kickback through the arrays; it has not been rerun, so the comparator at fast_hot remains open work.

## Drawn DAC

sar_dac is drawn by `layout/sar_dac.tcl` in Magic from the kit's generators (cap_mim_m3_1 units and nfet_01v8 switches), and `make layout` writes `build/gds/sar_dac.gds`. The P array sits on the left and the N replica mirrors it on the right, each in a grid of 26 by 12 units at 4.8 um by 6.2 um inside a ring of dummies. The MSB row lies at the top edge, symmetric about the centre column, with a row of dummies below it that holds the bridge, so no bottom-plate track runs under or beside the MSB node. The LSB segment and Cd2's fixed part fill the rows below, point-symmetric about their own centre on the same column, and the trim bank lies beside them. Top plates run on metal 4 along the rows, the LSB node joins them down one gap between the LSB block and the trim bank, and bottom plates reach their buses on metal 2 tracks under the units. The LSB buses stop short of the spine, which comes down past their ends to the LSB node's reset switch. Each trim unit shares its bottom plate with its series units and nothing else, and its own switch sits under that plate. `make layout-plot` draws `doc/sar_dac_layout.png`.

The extracted DAC is what every bench of `signoff/soatrim.toml` simulates, and `signoff/sar_dac.toml` holds it to the specification's 0.25 LSB after trim at every corner, with DRC, LVS and a layout fault (`tests/faults/dac_lsb_unit_wrong_bus.patch`, caught by LVS). The figures below come from the extracted DAC with the drivers' schematic, at the kit's corners with no mismatch unless a row says so. They were made by `signoff sim signoff/soatrim.toml dac_trim --corner typical -j 1` (with its ten draws), the same at slow_cold and fast_hot with `--samples 0`, and `signoff run signoff/sar_dac.toml -j 1`, which gave the same three corner values.

| Figure | typical | slow_cold | fast_hot | Run |
|---|---|---|---|---|
| area | 24012 um2 | | | `signoff run signoff/sar_dac.toml` |
| Cp3, extracted, printed by dac_trim | 14.2 fF (0.60 Cu) | 14.5 fF (0.52 Cu) | 14.1 fF (0.70 Cu) | dac_trim |
| trim code found at typical and held | 63 | | | dac_trim |
| dac_trimmed_error | 0.074 LSB | 0.130 LSB | 0.002 LSB | dac_trim |
| dac_trimmed_error_mismatch (10 draws, code per draw, 61 to 64) | 0.024 to 0.107 LSB | | | dac_trim |
| dac_untrimmed_error (mid code 64) | -0.030 LSB | 0.032 LSB | -0.108 LSB | dac_trim |
| held-code drift | | +0.056 LSB | -0.072 LSB | dac_trim |
| unit_capacitor | 23.79 fF | 27.81 fF | 20.19 fF | dac_trim |
| trim_reach_low, trim_reach_high | 7.64, 7.60 Cu | 7.80, 7.52 Cu | 7.44, 7.70 Cu | dac_trim |
| trim_step | 0.161 Cu | 0.156 Cu | 0.168 Cu | dac_trim |

Cp3 is the LSB node at full trim code, found from the simulated weights, less its 133 MIM units, so it holds everything on the node that is not a MIM unit, the reset switch's junction included. Under mismatch it also carries the bridge's mismatch 64 times over, and the ten draws read 0.41 to 0.77 Cu. Each unit also couples about 1.3 to 1.5 fF from its top-plate metal to its own bottom plate, which acts as part of the unit. comp_delay at slow_cold, run on the extracted DAC by `signoff sim signoff/soatrim.toml comp_delay --corner slow_cold`, decided in 4.63 ns (57 CPU seconds). The other benches that hold the whole converter (adc_dc, adc_ripple, adc_power, sample_tau) have not been run on the extracted DAC.

The model rows (model_sndr, model_agreement and the stretch DNL row), the controller's OpenROAD flow rows and every extracted-layout figure are not built yet and stand in `signoff/pending` with the layouts and the two faults that wait for them. The mismatch draws of adc_ripple exceed the 0.5 LSB stretch goal in one draw (0.625 LSB). comp_delay at fast_hot is not a row of the specification and was not run there. The comparator's offset at fast_hot, made by its kickback through the plate drivers, is now held to +0.52 mV by a delayed preamp reset (doc/failures.rst), and comp_delay decides all four strobes at every corner on the schematic (4.91 ns at slow_cold, 2.36 ns at typical, 1.52 ns at fast_hot, `signoff sim signoff/soatrim.toml comp_delay --schematic`). Its drawn layout does not yet decide 1 mV correctly.

The model rows (model_sndr, model_agreement and the stretch DNL row), the controller's OpenROAD flow rows and every extracted-layout figure but the comparator's are not built yet and stand in `signoff/pending` with the DAC layout and the two faults that wait for them. The mismatch draws of adc_ripple exceed the 0.5 LSB stretch goal in one draw (0.625 LSB). comp_delay at fast_hot is not a row of the specification and was not run there. The comparator's offset at fast_hot, made by its kickback through the plate drivers, is now held to +0.52 mV by a delayed preamp reset (doc/failures.rst), and comp_delay decides all four strobes at every corner on the schematic (4.91 ns at slow_cold, 2.36 ns at typical, 1.52 ns at fast_hot, `signoff sim signoff/soatrim.toml comp_delay --schematic`). The figures of the table come from the schematic, and the converter benches now simulate the extracted comparator instead (next table).

The extracted comparator gives the following figures, from `signoff run signoff/sar_comp.toml` (slow_cold row) and from `signoff sim signoff/soatrim.toml BENCH --corner CORNER --samples 0` with its layout in the converter benches (the other rows). The whole configuration has not been run with it.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| comparator_decision_extracted, comparator_decision (1 mV, worse polarity) | 12 ns at slow_cold | 5.40 ns | 9.97 ns | 3.83 ns | comp_delay |
| comp_wrong_decisions | 0 | 0 | 0 | 0 | comp_delay |
| analog_current (VDDA 20.5 uA, VREF 2.29 uA; VDDD 1.89 uA reported) | 30 uA at typical | 22.8 uA | | | adc_power |

The converter benches now start in the tracking state that reset and every frame leave behind (see Simulation cost for the other changes since that run). adc_dc and adc_ripple were rerun on the schematic at each corner on its own with `signoff sim signoff/soatrim.toml BENCH --corner CORNER` (adc_ripple's mismatch draws were not run), and adc_power at typical, with these results:

| Figure | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| range residual, boundary residual | 1 LSB typical, 1.5 LSB | 0.00, 0.00 LSB | 0.00, 0.00 LSB | 0.00, 0.00 LSB |
| code at 0 V and 1.2 V | inside 0 to 1023 | 32, 991 | 32, 990 | 32, 995 |
| trim code found at typical | | 64 | 64 | 64 |
| boundary step at the run's corner, code held (held_boundary_error_lsb, printed) | | +0.001 LSB | +0.136 LSB | -0.585 LSB |
| vcm_error (project row) | 5 mV | 0.80 mV | 0.72 mV | 1.20 mV |
| VCM after an input step above 2 LSB (vcm_error_stepped_mv, printed) | | 20.4 mV | 22.1 mV | 18.9 mV |
| worst decision overlap within one deck (decision_overlap_mv) | | -0.10 mV | -0.05 mV | +2.72 mV |
| ripple_shift, ripple_sweep | 1 LSB, printed | 0.25 LSB, 0.60 mV | 0.25 LSB, 1.07 mV | 0.375 LSB, 0.31 mV |
| analog_current (VDDA 6.90 uA, VREF 3.14 uA; VDDD 1.57 uA) | 30 uA | 10.04 uA | | |

The final bench, rerun at typical, printed every figure of the typical column. At fast_hot the bench still pooled all its decks for decision_overlap_mv (3.19 mV), and the figure in the table was taken deck by deck from the same run's tables, as the bench now does. The fast_hot range residual of 1 LSB (0.449 V converting to 394 where the fit put 393) is gone: the same input now converts to 393, at reltol=1e-4 as well, so the old start state produced it. The comparator at fast_hot still carries its previous decisions. Within every deck but one the kept and cleared decisions are separated by a single threshold, but that threshold moves from deck to deck (about 0.35 mV in fit_low, 1.9 mV in held and 3.7 mV in fit_high), and in test_range, whose codes jump across the range, kept and cleared decisions overlap by 2.7 mV. The same test_range deck at reltol=1e-4 gives the same 80 bits and the comparator input at every decision within 15 uV, so this is the circuit and not the simulator. The same history dependence is the likely cause of the -0.585 LSB boundary step at fast_hot, where dac_trim, which builds its codes from DAC weights alone, sees only -0.083 LSB of held-code drift. VCM sits 0.7 to 1.2 mV above VREF/2 at the steady sampling instants because for the first 1.3 ns the controller's outputs are 0 in d_cosim and put every P bottom plate at VREF until RST_N acts, and that charge leaves through the divider over about 5 us.

The model rows (model_sndr, model_agreement and the stretch DNL row), the controller's OpenROAD flow rows and every extracted-layout figure are not built yet and stand in `signoff/pending` with the layouts and the two faults that wait for them. The mismatch draws of adc_ripple exceed the 0.5 LSB stretch goal in one draw (0.625 LSB). comp_delay at fast_hot is not a row of the specification and was not run there. An earlier comp_delay run at fast_hot, made at ngspice's default tolerance, decided +1 mV the wrong way, which was put down to the comparator's kickback through the arrays; it has not been rerun, so the comparator at fast_hot remains open work.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). It runs every bench of `signoff/soatrim.toml` at the typical, slow_cold and fast_hot corners and in short fixed-seed mismatch runs, and holds each figure to the locked rows of `signoff/soatrim.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then every row, cell, layout and fault that is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine of the project's kind, from the repository root, the main job (a transistor-level conversion of DC inputs at typical, with the Cd2 trim found by the production procedure and applied) is run by

    python3 -m pip install -r requirements.txt && make && signoff sim signoff/soatrim.toml adc_dc --corner typical

and the tests pass with

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` installs what it needs, builds everything, runs the tests and `signoff run` on every configuration, and prints the pending list.

## Simulation cost

The converter decks (`soatrim/converter.py` for adc_dc and adc_ripple, and `benches/adc_power.sp`) simulate every block on transistors and the controller through d_cosim, on one thread. Every bench runs one ngspice at a time, so signoff's count of one core for each run of a bench holds. Each deck starts in the tracking state, and the controller leaves reset at the third clock fall (193 ns) instead of 231 ns, and each run stops 92 ns after its last EOC instead of 154 ns.

The CPU seconds (user plus system) of one deck vary with the state of this shared machine. The fit_low deck at reltol=3e-4 took 70.0 s at 05:38 UTC and 104.9 to 111.3 s between 06:00 and 06:45, with the same 28432 time points and 126470 Newton iterations each time and a load average of 3 to 4.5 on 8 cores throughout. Tolerances were therefore compared side by side, with time points and iterations beside the CPU seconds, which do not vary. Every figure below is from the schematic at typical, on adc_dc's fit_low deck (eight conversions near 0.06 V at trim code 64), run through `soatrim/converter.py` outside signoff.

| Deck and options | Simulated | CPU | CPU per us | Time points | Load average | Decisions |
|---|---|---|---|---|---|---|
| landed commit, reltol=1e-4 | 8.385 us | 106.4 s | 12.7 s | 38233 | 3.1 to 3.8 | |
| tracking start, reltol=1e-4 | 8.286 us | 100.0 s | 12.1 s | 37740 | 3.2 to 3.8 | reference |
| tracking start, reltol=3e-4 | 8.286 us | 70.0 s | 8.4 s | 28432 | 3.2 to 4.1 | same bits, inputs within 3 uV of reltol=1e-4 |
| tracking start, reltol=1e-3 (default) | 8.286 us | 58.8 s | 7.1 s | 21055 | 3.1 to 4.7 | codes 81 82 82 77 77 78 78 78 for inputs within one LSB |
| tracking start, reltol=5e-4 | 8.286 us | 111.1 s | 13.4 s | 25211 | 2.4 to 4.4 | 6951 of 32162 time points rejected |
| reltol=3e-4 with bypass=1, against the same without | 8.286 us | 79.0 s, 108.0 s | 9.5 s, 13.0 s | 28396, 28432 | 3.2 to 4.5 | inputs up to 80 uV off; adc_dc's trim search then chose code 58 instead of 64 |

The row for reltol=3e-4 is the new setting. A 2 ns maximum step cut the time points to 24856 but cost more CPU (74.6 s against 70.0 s), and trtol=14 and itl4=40 left the time points and iterations unchanged, so the time steps are set by the breakpoints and event handling of the clock, the bridges and the latch, not by the truncation error. bypass=1 saves about a quarter of the device evaluation but moves the comparator input by tens of uV, which was enough to move the trim search by six codes, so it is not used.

A deck of 16 inputs 1/16 LSB apart across the mid-scale transition, at reltol=3e-4, placed 16 decisions within 0.5 mV of zero about 60 uV apart, and every one fell on the side of a single threshold near +0.07 mV that its input called for. adc_dc prints decision_overlap_mv, the worst overlap within any of its decks of the comparator inputs of kept and cleared decisions (0.4 mV or less means that every decision further than 0.2 mV from the deck's threshold went the right way). At typical and slow_cold every deck has a gap between them. At fast_hot the test_range deck overlaps by 2.7 mV, and the same deck at reltol=1e-4 gives the same bits with inputs within 15 uV, which puts the overlap on the comparator's memory (see Results).

adc_ripple's delay sweep runs as one deck (`soatrim/sweep.py`) that drives the blocks from sources through the same kit cells in place of the controller and simulates its 29 cases of 0.31 us one after another at reltol=1e-4. On the schematic at typical it took 107 s of CPU (run outside signoff at 07:49 UTC) against 212 s for the 29 converter decks of the adc_ripple run at 06:43 UTC, and it gave the same four worst delays, 16, 2, 25 and 3 ns, with 0.62, 0.44, 0.31 and 0.19 mV against 0.60, 0.45, 0.30 and 0.20 mV. The fifth, 12 ns, follows closely at 0.18 mV (0.17 mV in the converter decks). In the whole bench, run with `signoff sim` at typical at 07:50 UTC, the sweep took 102 s and the bench 703 s of ngspice CPU against 804 s before, with the same figures apart from sweep_worst_mv (0.6207 mV against 0.6001 mV).

### CPU plan

These figures were measured with `signoff sim` at one corner at a time between 05:46 and 07:30 UTC (adc_ripple at slow_cold and fast_hot while the machine carried about ten such runs), when the fit_low deck took 105 to 111 s, so they are about 1.5 times what the same decks took on the quieter machine at 05:38. Runs in CI are the corners and mismatch draws that the rows ask for, plus the fault that reruns trim_step at every corner.

| Bench | Runs in CI | Simulated per run | CPU per run | CPU in all |
|---|---|---|---|---|
| adc_dc | 3 corners | 82.0 us: trim search at typical (2 decks of 16 conversions), held code (16), fit (2 of 8), test (2 of 8) | 970 and 1061 s typical, 1071 s slow_cold, 966 s fast_hot | about 3050 s |
| adc_ripple | 3 corners, 4 draws at typical | 54.9 us: 29 sweep decks of 0.46 us, 5 decks of 8 conversions | 849 and 804 s typical (sweep 212 to 215 s), 913 s slow_cold, 800 s fast_hot | about 5800 s |
| adc_power | typical | 5.2 us | 70 s | 70 s |
| dac_trim | 3 corners, 10 draws, 3 for the trim_bits_reversed fault | DAC and drivers only | 54 s typical | about 1000 s, from typical |
| sample_tau | 3 corners | sampling gates only | 21 s typical | about 60 s |
| comp_delay | slow_cold | comparator with arrays and drivers | 52 s | 52 s |
| comp_noise | 3 corners | .noise of the comparator | 8 s typical | about 25 s |
| `make test` | once | tests, some with simulations | 292 s | 292 s |

At these figures the converter benches come to about 9000 CPU seconds (2.5 CPU-hours) against a target of about 2 CPU-hours, and the other benches and the tests to about 1400 s. At the quieter machine's figures the converter benches would come to about 1.7 CPU-hours. Single runs of adc_dc take 16 to 18 minutes and of adc_ripple 13 to 15 minutes, against about 12. This is not yet inside the plan on a busy machine. Two changes elsewhere count towards it. The production procedure's plan of about 12 inputs for each trim code takes 12 of the 80 conversions out of every adc_dc run, and the trim bank with one internal node for each bit takes about 24 of the 243 MOSFETs out of every converter deck, which should save about 7 % of every converter run. With both, the converter benches come to about 8000 CPU seconds at these figures (2.2 CPU-hours) and adc_dc runs to about 14 minutes. adc_ripple dominates, and its 40 conversions at mid-scale, 32 of them with the ripple's 1 ns edges every 13.5 ns, cost 13 to 19 CPU seconds a microsecond. The delay sweep (28 delays and a clean run) cannot be coarsened without losing its peaks, which are about 1 ns wide: at typical the MSB decision moves by 0.60 mV at 16 ns, 0.45 mV at 2 ns, 0.30 mV at 25 ns and 0.20 mV at 3 ns, and by less than 0.05 mV at 22 of the other 24 delays (0.17 mV at 12 ns and 0.12 mV at 11 ns).

`signoff run signoff/sar_dac.toml -j 1` took 3 min 6 s and 305 CPU seconds on 8 cores: DRC 14, LVS 3 and extraction 3 CPU seconds (each timed alone), dac_trim about 90 CPU seconds a corner, and the layout fault 4 s. The ten-draw dac_trim run at typical took 7 min 22 s and 776 CPU seconds with `-j 1`. The extracted DAC carries 70 MOSFETs (66 trim switches and 4 reset switches), each drawn device its own instance, against 41 in the schematic before the DAC was drawn. By the figure of 0.1 CPU second per MOSFET and simulated microsecond, a microsecond of the whole converter should cost about 3 CPU seconds more, which has not been measured.

## Layout

The comparator is drawn by `layout/sar_comp.tcl` from the kit's device generators in Magic, with the input pair common-centroid, the latch and its loads mirrored inside the pair, the two integration capacitors below the core and the preamp and latch logic below them. `make` writes build/gds/sar_comp.gds and `make sar-comp-png` draws doc/sar_comp_layout.png from it. signoff/sar_comp.toml checks its DRC, LVS and extracted decision time, and signoff/soatrim.toml simulates the comparator from its extraction (4057 um2, 441 fF of wiring). The core and the logic are drawn in separate row pairs, and the pairs of the preamp and latch run on symmetric tracks between supply shields (doc/failures.rst).

## Documents

`doc/design_review.rst` holds the design review's findings with their fixes and the runs that cover them, and `doc/failures.rst` the design failures met on the way.
