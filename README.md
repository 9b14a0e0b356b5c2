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

Every analog block is one hand-written SPICE subcircuit in `spice/`, and `spice/sar_adc.spice` connects them with the controller (`rtl/sar_ctrl.sv`), which the benches simulate in ngspice through d_cosim with Icarus. Each controller output reaches its block through a kit cell on VDDD, and the comparator drives a kit cell. The comparator's clock passes a kit and2 cell, which the controller's `cen` opens only for the ten rising edges that decide a bit, and then a kit clock buffer (rises 4 to 13 of the frame), so the comparator rests in reset while the plates track and while they float before the MSB trial.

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
| TRIM[6:0] | input | VDDD | static Cd2 code, about 0.12 Cu a code, mid code 64 |
| DOUT[9:0] | output | VDDD | result, straight binary, updated at every EOC |
| EOC | output | VDDD | one-cycle pulse at every DOUT update |

An input of 0 V converts to code 32 and 1.2 V to code 992, so 40 mV of headroom is left at each end for offset and gain error. The two-point fit in the host removes both. One LSB is 1.25 mV.

While RST_N is low, and until the first frame starts, the controller holds the tracking state: TS high, the sampling gates on, plate 5 at VREF and the other LSB plates at VSS. The arrays and VCM then rest where every frame leaves them, so the first frame after reset draws no charge from VCM. DOUT stays at 0 and EOC low until the first frame has been converted.

## Results

Every figure in this table comes from `signoff run signoff/soatrim.toml` inside the clean-clone `bash .ci/run` of commit b492917 on four cores of this project's 8-core machine (see Whole CI run below). The DAC and the comparator are simulated from their extracted layouts (capacitance only), and the sampling gates, the plate drivers and the kit cells from their schematics. Model rows come from the Python model, whose parameters the model bench takes from block simulations of the extracted blocks at the same corner. Residuals are at trim code 66, which adc_trim's search of twelve inputs at code 512 alone finds at typical and adc_dc holds at every corner. That search is not the production procedure, which reads every MSB-segment transition and picks code 63 on the extracted DAC (dac_trim). At code 66 the boundary weight error at fast_hot is -0.282 LSB in the model bench's plate-step simulation of the extracted DAC in the same run, outside the specification's 0.25 LSB. The residuals follow the two-point fit, at inputs placed on fitted code centres, so they read whole codes. The held-code boundary step beside them gives the fraction.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| conversion_typical, conversion (range residual) | 1 LSB typical, 1.5 LSB | 0 LSB | 0 LSB | 0 LSB | adc_dc |
| boundary_residual_typical, boundary_residual | 1 LSB typical, 1.5 LSB | 0 LSB | 0 LSB | 0 LSB | adc_dc |
| boundary step at the run's corner, code held (printed) | | -0.118 LSB | -0.110 LSB | -0.333 LSB | adc_dc |
| code at 0 V and 1.2 V (printed) | inside 0 to 1023 | 32, 991 | 32, 990 | 32, 992 | adc_dc |
| vcm_error (project row) | 5 mV | 0.900 mV | 0.727 mV | 1.396 mV | adc_dc |
| VCM after an input step above 2 LSB (printed) | | 21.1 mV | 22.5 mV | 19.8 mV | adc_dc |
| decision_overlap (project row, negative for a gap) | 0.4 mV | -0.104 mV | 0.128 mV | 0.100 mV | adc_dc |
| trim_code_held, trim_decision_overlap (project rows) | 0 codes, 0.4 mV | 0, -0.063 mV | | | adc_trim |
| dac_trimmed_error | 0.25 LSB | 0.0104 LSB | 0.0569 LSB | 0.0955 LSB | dac_trim |
| dac_trimmed_error_mismatch (10 draws, code per draw) | 0.25 LSB | 0.0017 to 0.047 LSB | | | dac_trim |
| dac_untrimmed_error (printed, mid code 64) |  | -0.0835 LSB | -0.0147 LSB | -0.170 LSB | dac_trim |
| unit_capacitor | 20 fF at least, typical | 23.7 fF |  |  | dac_trim |
| trim_reach_low | 4 Cu at least | 7.37 Cu | 7.57 Cu | 7.13 Cu | dac_trim |
| trim_reach_high | 4 Cu at least | 7.61 Cu | 7.53 Cu | 7.71 Cu | dac_trim |
| trim_step (largest of the summed bit steps and the measured carries) | 0.2 Cu | 0.166 Cu | 0.161 Cu | 0.173 Cu | dac_trim |
| comparator_decision (typical and fast_hot printed) | 12 ns at slow_cold | 5.40 ns | 9.80 ns | 3.83 ns | comp_delay |
| comp_wrong_decisions (project row) | 0 | 0 | 0 | 0 | comp_delay |
| comp_noise (printed, from .noise) |  | 59.2 uV | 42.9 uV | 79.4 uV | comp_noise |
| ripple_shift, ripple_shift_stretch | 1 LSB, 0.5 LSB stretch | 0.25 LSB | 0.375 LSB | 0.25 LSB | adc_ripple |
| ripple_shift_mismatch (4 draws at typical) | 1 LSB | 0.375, 0.125, 0.375, 0.375 LSB | | | adc_ripple |
| ripple_sweep (printed) |  | 0.434 mV | 0.709 mV | 0.232 mV | adc_ripple |
| analog_current | 30 uA at typical | 18.4 uA |  |  | adc_power |
| model_sndr (model, 10th percentile of 200 draws) | 56 dB at least | 58.22 dB | 57.10 dB | 58.05 dB | model |
| model_agreement (model against the extracted plate steps at code 66) | 0.1 LSB | 0.014 LSB | 0.012 LSB | 0.022 LSB | model |
| model_dnl_stretch (model, 90th percentile) | 0.5 LSB, stretch | 0.83 LSB | 1.00 LSB | 0.75 LSB | model |
| model_cal_sndr (project row, model, 10th percentile) | 56 dB at least | 58.86 dB | 57.54 dB | 58.94 dB | model |
| model_cal_dnl (project row, model, 90th percentile, listed as missed) | 0.5 LSB | 0.63 LSB | 0.98 LSB | 0.45 LSB | model |
| sample_tau_max (project row) | 2 ns | 0.139 ns | 0.335 ns | 0.115 ns | sample_tau |
| sample_tau_spread (project row) | 0.5 ns | 0.0524 ns | 0.249 ns | 0.0278 ns | sample_tau |
| logic_bench_failures, logic_bench_conversions | 0, 1024 at least | 0, 11824 |  |  | logic_bench (Icarus) |
| logic_reset_unknown | 0 | 0 |  |  | logic_reset (Icarus) |
| logic setup slack, slow and fast, 5 % derate | 0 ns at least | 1.739 ns, 4.157 ns | | | logic_flow |
| logic hold slack, slow and fast, 5 % derate | 0 ns at least | 0.466 ns, 0.104 ns | | | logic_flow |
| logic_route_violations | 0 | 0 | | | logic_flow |
| logic_power (printed, 13 MHz) | | 139.8 uW | | | logic_flow |

The run of b492917 ended SIGNOFF PASS on signoff/sar_dac.toml and signoff/sar_comp.toml, and SIGNOFF OPEN on signoff/soatrim.toml, whose only failed row, the project row model_cal_dnl of the start-up calibration, is listed in `signoff/pending` with the model's DNL stretch row, which gates nothing (see `doc/failures.rst`). The production procedure counts code T-1 on a ramp of inputs 1/8 LSB apart at every MSB transition. dac_trim builds its tester's codes from the extracted DAC's plate steps, and at its code 63 leaves 0.010 LSB at typical. The model's ripple comes from a sweep that resolves the spikes (see the failure note on the model's ripple sweep).

## Drawn blocks

The DAC and the comparator are drawn by Magic Tcl scripts from the kit's device generators, and `make` writes their GDS under `build/gds`. Each has a configuration of kind analog with DRC, LVS and one row of its own, and `signoff/soatrim.toml` simulates both from their extractions. The pictures are made by `make layout-plot` (`doc/sar_dac_layout.png`) and `make sar-comp-png` (`doc/sar_comp_layout.png`).

sar_dac (`layout/sar_dac.tcl`, 24012 um2) places the P array on the left and the N replica, mirrored, on the right, each a grid of 26 by 12 units at 4.8 um by 6.2 um inside a ring of dummies. The MSB row lies at the top edge, common-centroid about the centre column, with a row of dummies below it that holds the bridge, so no bottom-plate track runs under or beside the MSB node. The LSB segment and Cd2's fixed part fill the rows below, point-symmetric about their own centre on the same column, and the trim bank lies beside them. Top plates run on metal 4 along the rows, the LSB node joins them down one gap between the LSB block and the trim bank, and bottom plates reach their buses on metal 2 tracks under the units. Each trim unit shares its bottom plate with its series units and nothing else, and its own switch sits under that plate, so every bit stays binary with its junctions. Every row of trim switches carries the same five metal 2 lines across the whole bank, its gate lines out to the channel and VSS dummies, so every trim node has the same static lines under it and each bit loses the same share of its capacitance to them. A planted fault (`tests/faults/dac_lsb_unit_wrong_bus.patch`) connects one LSB unit to the neighbouring bus and is caught by LVS.

sar_comp (`layout/sar_comp.tcl`, 4057 um2) draws the core (input pair, latch, buffers and equalizer) in its own row pair with the two integration capacitors directly below, and the preamp and latch logic in a second row pair below them, so the two share no routing channel. The input pair is common-centroid (ABBA BAAB), the latch and its loads are mirrored about the pair, and the pairs dp/dn, lp/ln, ap/an and INP/INN each run on two tracks of the same span between supply shields.

| Figure | Limit | Schematic | Extracted | Runs |
|---|---|---|---|---|
| dac_trimmed_error, code found at typical and held (typical, slow_cold, fast_hot) | 0.25 LSB | 0.006, 0.056, 0.090 LSB | 0.010, 0.057, 0.096 LSB | CI run of d0937b2 (schematic), `signoff sim signoff/soatrim.toml dac_trim` at each corner on commit cbada13 (extracted) |
| dac_trimmed_error_mismatch, 10 draws at typical | 0.25 LSB | 0.003 to 0.049 LSB | 0.0017 to 0.047 LSB | same |
| dac_untrimmed_error at mid code 64 (printed) | | -0.006, 0.056, -0.090 LSB | -0.084, -0.015, -0.170 LSB | same |
| held-code drift at slow_cold, fast_hot (printed) | | +0.062, -0.083 LSB | +0.067, -0.085 LSB | same |
| Cp3, non-MIM capacitance on the LSB node (typical, slow_cold, fast_hot) | 1 Cu (architecture budget) | 0.7 Cu estimated | 14.5, 14.7, 14.3 fF (0.61, 0.53, 0.71 Cu) | same as dac_trimmed_error (extracted) |
| unit_capacitor at typical | 20 fF at least | 22.45 fF | 23.75 fF | same as dac_trimmed_error |
| trim_step, worst corner | 0.2 Cu | 0.124 Cu (bits summed) | 0.173 Cu (fast_hot, code 31 to 32) | same |
| comparator_decision, 1 mV (typical, slow_cold, fast_hot) | 12 ns at slow_cold | 2.36, 4.91, 1.52 ns | 5.41, 9.80, 3.83 ns | `signoff sim signoff/soatrim.toml comp_delay --schematic` on b50d9ef (comparator schematic without wire loads), CI run above |
| comp_wrong_decisions (typical, slow_cold, fast_hot) | 0 | 0, 0, 0 | 0, 0, 0 | same |
| comp_noise, from .noise (typical, fast_hot) | printed | 82.6, 120.7 uV | 59.2, 79.4 uV | same |
| analog_current at typical | 30 uA | 10.04 uA | 18.43 uA (VDDA 15.50, VREF 2.93; VDDD 2.18 reported) | `signoff sim signoff/soatrim.toml adc_power --corner typical` on cc06344 (schematic comparator before its fix), CI run above |

Cp3 is the LSB node at full trim code, found from the simulated weights, less its 133 MIM units, so it holds everything on the node that is not a MIM unit. Each unit also couples about 1.3 to 1.5 fF from its top-plate metal to its own bottom plate, which acts as part of the unit. The drawn comparator is slower and draws more current than its schematic, because its 441 fF of wiring is charged on every clock cycle, but both stay inside the specification's limits.

## Model

`soatrim/model.py` converts with the charge equations of the split array and carries unit mismatch, the bridge, Cp3 and Cd2 with its trim bank, the sampling gates' tracking lag tau(VIN), kT/C on both top plates, the comparator's offset, noise and common-mode slope, the common-mode kick that each frame's sampled charge gives VCM, the supply ripple that each decision meets, and quantisation. The bench `benches/model.py` takes every parameter from block simulations of its own at the run's corner through the corner header and the extracted netlists, and prints each beside the figures: AC capacitances of the extracted array with its drivers (every plate's coupling to both nodes, the bridge, both node totals at every trim bit, VCM's decoupling and divider), the spread of 256 separate units drawn in one run by the kit's mismatch model with a fixed seed, the comparator's noise from .noise, its threshold from strobed ramps and its mismatch spread from 32 held preamps, the sampler's time constants at five inputs, and the front end's ripple sweep, 22 delays 1.25 ns apart with three more 0.25 ns apart at each spike, since the ripple moves a decision only within 1 to 2 ns of one of its edges. The noise of the clocked comparator is an estimate from .noise. Each of 200 fixed-seed draws is trimmed by the production procedure on codes that the model converts at typical, holds that code at the run's corner, takes the two-point fit and converts a coherent 497.8 kHz sine from 0 to 1.2 V. The model's boundary weight error at code 66, the code of the search at code 512 alone that adc_dc holds, not the production code, is set against the plate-step simulation of the extracted DAC, as dac_trim makes it. `doc/datasheet.rst` gives the equations and the sources of each term.

The model also runs the start-up calibration on every draw at the run's corner (see Start-up calibration below). The P array carries the six-bit bank in place of as much of Cd2's fixed part, and the N replica, with a mismatch draw of its own, converts each residue on its plates 4 to 0 and its bank's fractional bits around the 16 LSB pedestal. Each measurement and null frame carries kT/C on both top plates, comparator noise at each decision, the offset and its common-mode slope, the VCM kick of the MSB plates that move at each change of quantity, and the ripple at each decision of the 14-period frame, so the eight frames of a group meet eight phases. The bench prints the calibrated SNDR and DNL, the DNL of both modes with and without the ripple, the trim codes found, the spread of the terms, the count of clipped measurements and the draws whose bank saturates.

The planted circuit fault `tests/faults/bridge_one_unit.patch` draws the bridge as one unit in the schematic and the layout. The procedure then refuses every draw's code files, since each MSB transition moves by 31 LSB, and model_sndr falls to 31.6 dB at typical (model, extracted DAC, `signoff sim signoff/soatrim.toml model --corner typical` on a patched copy of commit 5376a58). CI catches it at every corner.

## Controller

`benches/logic_flow.py` takes `rtl/sar_ctrl.sv` through the kit's stock OpenROAD flow for sky130hd (`flow/config.mk`, constraints with their reasons in `flow/sar_ctrl.sdc`) at 13 MHz, with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty views as its corners and a hold margin of 0.1 ns. It then times the routed design once at each corner with only that corner's Liberty loaded and parasitics extracted with the kit's maximum or minimum rules, under a 5 % derate, and reports power at typical with switching activity from the first 100 frames of the Icarus logic bench. It runs on one core and stops after detailed routing. With the start-up calibration the routed controller is 140.3 um by 140.3 um at 48 % core use with 928 cells, 121 of them flip-flops, against 77.1 um by 77.1 um with 242 cells and 55 flip-flops before the mode (`signoff sim signoff/soatrim.toml logic_flow` on commit 704f5a7, and the CI run of b6527ee). The detailed router reuses the pin access that global routing computed, which gives the same routed design in about 9 instead of 12 CPU-minutes.

## Start-up calibration

The production trim sets the segment weight but cannot reach the mismatch of the MSB units themselves, which leaves the model's DNL above the specification's stretch row. The second mode measures each MSB capacitor's error and the segment weight at start-up with a six-bit calibration DAC on the LSB node, sets Cd2 without a tester, and corrects every later trial in the analog domain, so DOUT stays a plain 10-bit code. The production mode is unchanged, and every locked row judges it.

The controller's side of the mode and the model's are built. The calibration bank, its drivers and the real drivers of the N plates are not, so the mode has not run on transistors, and `signoff/pending` lists the parts that are missing (rows ``cal-bank``, ``cal-drivers``, ``cal-pins`` and ``cal-measure``). Until the bank is built the top level ties the controller's `cal` input low and its new outputs drive nothing.

| Controller port | Direction | Function |
|---|---|---|
| `cal` | input | static mode select, read when the controller leaves reset; low for the production mode, high for a calibration after every release of RST_N |
| `trim_in[6:0]` | input | the TRIM pins |
| `cal_done` | output | low in reset; rises with the first frame in the production mode and when the calibration ends in the calibration mode |
| `trim[6:0]` | output | Cd2's code to the DAC: `trim_in` in the production mode, the code found in the calibration mode |
| `bank[5:0]` | output | P calibration bank, 1/8 LSB a code in offset binary, 32 for no correction; registered with the plate lines |
| `nplate[4:0]`, `nbank[2:0]` | output | N plates 4 to 0 and the N bank's 1/2, 1/4 and 1/8 LSB bits, which convert each residue; 0 in the production mode |

| Step | Frames | Action |
|---|---|---|
| wait | 96 of 13 periods | tracking state, then pattern A of r6 with TS high, so VCM settles on the load it will see |
| segment weight | 112 of 14 periods | successive approximation of the seven trim bits from code 64 on the sign of r6, 16 frames a bit |
| MSB errors | 48 of 14 periods | r7, r8 and r9 at the code found, 16 frames each |
| terms | none | d7 = r7, d8 = r8 + d7, d9 = r9 + d8 + d7 in 1/8 LSB, each rounded once from the unrounded sums |

Each quantity is measured in the polarity where the LSB plates rise, with pattern A held for the whole quantity, and its 16 frames run as null, measure, measure, null four times over, so a linear drift of VCM or of the offset cancels. A null frame leaves the plates in pattern A. A measurement frame moves them to pattern B at fall 4 (for r6, plates 5 to 0 and the bank's 1 LSB bit rise while plate 6 falls, and for r_i the plates below plate i do the same while plate i falls). The residue on the P top node is converted in the same frame by eight decisions on the N array, from a pedestal of 16 LSB (N plate 4 high) in steps of 1/8 LSB. A change of quantity moves MSB plates only. A calibration frame lasts 14 periods, so the eight frames of a group meet the 37 MHz ripple at eight phases. At every trial after the calibration the bank takes 32 less the terms of the MSB bits set in that trial, saturated at 0 and 63. CAL_DONE rises 3488 periods (268.3 us) after the first frame starts, about 268.5 us after RST_N rises, and DOUT and EOC stay at zero until the first frame after it has been converted.

The logic bench (`tests/rtl/sar_ctrl_tb.sv`) checks the mode against a DAC in the testbench that models the plates of both arrays, the bridge, the LSB node with Cd2 and its trim bank, both calibration banks and a comparator whose offset drifts. Its six cases hold MSB unit errors of both signs, Cp3 up to 1.8 Cu from nominal, offsets of plus and minus 10 LSB, both ends of the bank and resets during the calibration. The bench checks every frame's patterns and timing, the trim code found, each measured quantity within one step of the array's own value, the terms within 1, 2 and 4 steps (d9 sums four quantities, each quantised to a step, so a noise-free bench cannot hold it to one step), every trial's bank and its saturation, and then ramps of 1/4 LSB steps with no missing code. The planted fault `tests/faults/cal_correction_sign.patch` adds the correction instead of subtracting it, and the bench counts failures with it applied. The mode costs the controller area and power (table below), and the OpenROAD flow takes about nine CPU-minutes instead of two, most of it in pin access. The flow's detailed router reuses the pin access of global route, which cut a run from 12.1 to 8.6 CPU-minutes with identical results.

| Figure of the start-up calibration | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| model_cal_sndr (project row, 56 dB at least), 10th percentile of 200 draws (median) | 58.9 dB (59.8) | 57.5 dB (59.6) | 58.9 dB (59.4) | model |
| model_cal_dnl (project row, 0.5 LSB at most), 90th percentile, with the ripple / without | 0.63 / 0.23 LSB | 0.98 / 0.20 LSB | 0.45 / 0.29 LSB | model |
| MSB transition error after calibration, 90th percentile, with the ripple / without | 0.56 / 0.23 LSB | 0.80 / 0.20 LSB | 0.41 / 0.29 LSB | model |
| each measured quantity less its true value, 90th percentile | 0.15 to 0.18 LSB | 0.15 to 0.18 LSB | 0.17 to 0.21 LSB | model |
| trim codes found | 54 to 68 | 57 to 68 | 53 to 68 | model |
| spread of d7, d8, d9 (one sigma) | 0.27, 0.50, 0.94 LSB | 0.27, 0.48, 0.90 LSB | 0.27, 0.51, 0.96 LSB | model |
| clipped measurements, draws whose bank saturates | 0, 4 | 0, 3 | 0, 2 | model |
| production mode for comparison: DNL, 90th percentile, with the ripple / without | 0.83 / 0.72 LSB | 1.00 / 0.75 LSB | 0.75 / 0.70 LSB | model |
| logic_bench failures, conversions checked | 0, 11824 | | | Icarus |
| logic_reset unknown output bits | 0 | | | Icarus |
| controller: area, flip-flops, setup and hold slack at slow and fast, route violations, power | 140.3 um square, 121, 1.739 and 4.157 ns, 0.466 and 0.104 ns, 0, 139.8 uW | | | OpenROAD flow |

The model figures come from the clean-clone CI run of commit b492917, with the model's parameters from the extracted DAC and comparator and the schematic sampler and drivers. The logic figures come from `signoff sim signoff/soatrim.toml logic_bench logic_reset logic_flow` on commit 704f5a7. The calibration meets the SNDR row at every corner. Its DNL meets 0.5 LSB at every corner without the ripple but not with it at typical and slow_cold, because the ripple moves single decisions by up to 0.47 mV at typical and 0.80 mV at slow_cold, above the 0.25 LSB a decision that the plan budgets. The MSB transition error after calibration is 0.20 to 0.29 LSB without the ripple against the plan's 0.125 LSB, because each quantity's null frames add noise of their own (about 0.08 LSB rms a quantity against the plan's 0.05) and r6 at the code found, 0.12 to 0.15 LSB at the 90th percentile, is left uncorrected (d6 = 0). The bank saturates in 1 to 2 % of draws, against the 0.35 % that the review estimated.

## Crossed corners

`make crossed` runs the shortest bench of each block at six corners that cross the locked ones, from `signoff/crossed/soatrim_crossed.toml`: ff at 1.62 V and 125 C, ss at 1.98 V and -40 C, the passives high with ff and low with ss, and both passive corners with tt. It is not part of CI. The figures below are from `signoff sim` runs of that configuration with the DAC and comparator extracted: sample_tau on commit 8ac8cf5, dac_trim on commit cbada13, and comp_delay on 8d44304, with the comparator's clock gated as in the top level.

| Corner | sample_tau max, spread | comp_delay decision, wrong decisions | dac_trim trimmed error, held-code drift | trim step |
|---|---|---|---|---|
| ff, 1.62 V, 125 C, passives low | 0.126, 0.039 ns | 5.50 ns, 0 | 0.095, -0.085 LSB | 0.173 Cu |
| ss, 1.98 V, -40 C, passives high | 0.166, 0.079 ns | 5.24 ns, 0 | 0.058, +0.069 LSB | 0.161 Cu |
| ff, 1.98 V, 125 C, passives high | 0.122, 0.033 ns | 4.02 ns, 0 | 0.059, +0.069 LSB | 0.161 Cu |
| ss, 1.62 V, -40 C, passives low | 0.312, 0.228 ns | 9.18 ns, 0 | 0.099, -0.089 LSB | 0.173 Cu |
| tt, 1.8 V, 27 C, passives high | 0.145, 0.057 ns | 5.57 ns, 0 | 0.060, +0.070 LSB | 0.161 Cu |
| tt, 1.8 V, 27 C, passives low | 0.134, 0.048 ns | 5.24 ns, 0 | 0.095, -0.085 LSB | 0.173 Cu |

Every row holds at every crossed corner. unit_capacitor, a row at typical only, reads 20.2 fF with the low passives. The trimmed error is largest with the low passives, where Cu is smallest and Cp3 is largest in Cu (0.72 Cu), so the code held from typical drifts most.

## Power-up

`make powerup` simulates the start of the whole macro from zero supplies at typical, slow_cold and fast_hot. It is not part of CI. Each corner runs the command bench `benches/powerup.py` of `signoff/powerup/soatrim_powerup.toml` through `signoff sim`, and the three corners run side by side, one ngspice run each. The deck is `spice/sar_adc.spice` with the controller through d_cosim, the DAC and comparator extracted, and the held trim code (`TYPICAL_TRIM_CODE`). VDDA, VDDD and VREF ramp from 0 V to their corner values in 10 us, and VIN ramps with them to its DC level. No node is preset: the run starts from the operating point at zero supplies. RST_N is released 1.02 us after the supplies are up, and 96 frames follow. Each corner writes its table to `build/powerup/CORNER.md`, and `build/powerup/summary.md` sets the corners side by side.

A node counts as settled once it stays within 1 LSB (1.25 mV) of VREF/2 at every time point up to the first sampling instant and at every later one (1 ns before TS falls), so after the release the times are resolved to one frame. A code counts as right if the last 8 frames of the same run gave it, which allows two adjacent codes for an input on a transition. The figures below are from `make powerup` on commit 1ff043f, with the DAC and comparator extracted and trim code 67, and were not run again on the present DAC.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| VCM, TOPP, TOPN and both LSB nodes within 1.25 mV of VREF/2, from supplies up | 49.3 us | 62.3 us (61.3 us at 1.16 V) | 39.3 us |
| the same, from the release of RST_N | 48.3 us | 61.3 us (60.3 us at 1.16 V) | 38.3 us |
| first right code, both inputs | frame 0 | frame 0 | frame 0 |
| its EOC, from supplies up (from the release) | 2.23 us (1.21 us) | 2.23 us (1.21 us) | 2.23 us (1.21 us) |
| VCM less VREF/2 when frame 0 samples, 0.6006 V and 1.1606 V | -270, -262 mV | -300, -291 mV | -237, -231 mV |
| steady codes, 0.6006 V and 1.1606 V | 512, 960 | 512, 959 | 512, 960 or 961 |
| VCM time constant, fitted over frames 0 to 10 | 9.4 us | 11.5 us | 7.7 us |
| ngspice CPU, two runs of 107 us | 2981 s | 2921 s | 2952 s |

VCM comes from a divider of 2.4 MOhm on VREF (0.6 MOhm at its tap). While the arrays track, the top plates and LSB nodes of both arrays hang on it beside its 8.1 pF decoupling, about 15 pF in all, which sets its time constant. Every code is nevertheless right from frame 0, although VCM is still 0.23 to 0.30 V low, because both arrays sample the same VCM and its error stays in common mode. At fast_hot the 1.1606 V input lies on the transition from 960 to 961. Frame 0 gives 960, frames 1 to 17 give 961 while VCM rises from 203 to 25 mV below VREF/2, and later frames alternate between the two. Once settled, VCM sits 0.3 to 0.5 mV above VREF/2 at the sampling instants.

The controller's model does not follow VDDD during the ramp, so it holds the reset state from the start and its kit cells pass that state once VDDD is high enough. d_cosim needs an edge on RST_N to enter reset, so the bench pulses the pin for 0.1 ns at the start, which reaches no transistor. A 10 us ramp is faster than regulators usually soft-start, so VCM lags furthest when the supplies are up, and slower ramps give shorter times from supplies-up.

## Sign-off

The project is judged by `signoff`, a sign-off command that must be installed on the machine (`signoff help`). It runs every bench of `signoff/soatrim.toml` at the typical, slow_cold and fast_hot corners and in short fixed-seed mismatch runs, and holds each figure to the locked rows of `signoff/soatrim.limits.toml`. `signoff/sar_dac.toml` and `signoff/sar_comp.toml` check the drawn blocks. Only a run whose last line is `SIGNOFF PASS` is signed off. Until then every row, cell, layout and fault that is not met or not built yet is listed with its reason in `signoff/pending`, which CI prints.

## Getting started

On a fresh machine of the project's kind, from the repository root, the main job is run by

    python3 -m pip install -r requirements.txt && make convert

It runs a trim search at the mid-scale transition alone at typical (twelve inputs across it at trim codes 48 and 80), picks the Cd2 code where the line through the two boundary errors crosses zero, then converts the two fit groups near 5 % and 95 % of the range and eight inputs at fitted code centres across the mid-scale transition with that code, and prints the residual after the two-point fit. Every conversion is a transistor-level run of the whole macro with the analog blocks from their schematics (`spice/*.spice`) and the controller through d_cosim, one frame from the tracking state, and the runs go side by side on every core, one ngspice thread each. Each conversion prints one line as its run ends, with the group it belongs to, its input, the trim code and the code. The code files are written to `build/convert/`. From a clean clone on this project's 8-core machine, with one other simulation running beside it (load average 3.8 at the start), `make convert` took 4 min 9 s of wall time and 29.6 CPU-minutes, and picked trim code 64 (run of commit 0e2b65b). On the schematics the boundary residual reads 1 LSB (code 511's centre converts to 512, in single frames and in one deck of eight frames alike), inside the specification's 1 LSB at typical, while sign-off judges the extracted DAC and comparator, where adc_dc reads 0 LSB.

The tests pass with

    python3 -m pip install -r requirements.txt && make test

`bash .ci/run` installs what it needs, builds everything, runs the tests and `signoff run` on every configuration, prints the pending list and ends with its CPU time.

## Simulation cost

The converter decks (`soatrim/converter.py` for adc_trim, adc_dc and adc_ripple, and `benches/adc_power.sp`) simulate every block on transistors and the controller through d_cosim, on one thread. Every bench runs one ngspice at a time, so signoff's count of one core for each run of a bench holds. Each deck starts in the tracking state, the controller leaves reset at the third clock fall (193 ns), and each run stops 92 ns after its last EOC.

Three changes cut the converter's cost against commit 4d369db:

- The comparator strobes only at the ten rising edges that decide a bit. Its clock passes a kit and2 cell and a clock buffer, and the controller's `cen` opens the gate from the fall before the MSB decision to the fall after the last one, so the three strobes of the tracking and floating periods are gone. Each strobe cost about 150 time points of a frame's 4100.
- The converter decks run at `reltol=3e-4 chgtol=3e-14`, which stops the truncation test from chasing the charge of light internal nodes.
- The trim search at the mid-scale transition alone runs once, in its own bench (adc_trim) at typical, and adc_dc holds its code (`TYPICAL_TRIM_CODE` in `soatrim/dc.py`) at every corner instead of repeating the typical search in each run. The project row `trim_code_held` fails if the search finds another code.

The CPU seconds of one deck vary by up to a fifth with the state of this shared machine, so settings were compared by Newton iterations and time points, which do not vary. The first table is from a 2.6 us deck (two conversions of adc_trim's first plan at typical, DAC and comparator extracted), with the top-plate difference read 1 ns before each of its 20 decisions and set against the same deck at reltol=1e-4.

| Comparator clock, options | Iterations | Time points | Rejected | Largest change at a decision |
|---|---|---|---|---|
| 13 strobes, reltol=3e-4 (commit 4d369db) | 49692 | 14524 | 3744 | |
| 10 strobes, reltol=1e-4 | 57592 | 17316 | 4337 | reference |
| 10 strobes, reltol=3e-4 | 43745 | 12907 | 3121 | 2.1 uV |
| 10 strobes, reltol=3e-4 chgtol=2e-14 | 38624 | 11127 | 2540 | 2.3 uV |
| 10 strobes, reltol=3e-4 chgtol=3e-14 (adopted) | 35172 | 9972 | 2179 | 4.2 uV |
| 10 strobes, reltol=3e-4 chgtol=5e-14 | 31189 | 8760 | 1869 | 6.2 uV |
| 10 strobes, reltol=3e-4 chgtol=1e-13 | 26582 | 7264 | 1413 | 5.0 uV |

chgtol=1e-13 passed this deck and the threshold decks below on the comparator clocked straight from the and2, and went into the first clean-clone CI run of the gated design. With the clock buffer after the gate, adc_dc's held deck at slow_cold then decided bits 1 mV the wrong way (see `doc/failures.rst`). That deck, run alone at slow_cold, gave the codes of reltol=1e-4 exactly, with a gap of 0.08 mV between kept and cleared decisions, at reltol=3e-4 and with chgtol at 2e-14, 3e-14 and 5e-14, and two codes off with 1e-13. chgtol=3e-14 keeps a factor of three from that failure, and adc_dc's decision overlap is now a project row at every corner.

To show that decisions follow the residue, a deck of 16 inputs 1/16 LSB apart across the mid-scale transition was run at each corner at reltol=3e-4 and with chgtol=3e-14 (code 66, DAC and comparator extracted, the slow_cold deck moved by half an LSB to reach its threshold). Like every converter deck up to commit 8d44304, these decks held VDDA and VDDD at 1.8 V at every corner. Each pair gave the same codes and the same MSB threshold, and in every run one threshold separated all 160 decisions, kept from cleared, with a gap of 0.05 mV.

| Corner | MSB threshold, both settings |
|---|---|
| typical | between -0.22 and -0.27 mV |
| slow_cold | between -0.42 and -0.47 mV |
| fast_hot | between +0.02 and -0.03 mV |

adc_ripple's sweep (`soatrim/sweep.py`) stays at reltol=1e-4 alone. With chgtol=3e-14 it moved some delays' disturbance by up to 17 uV at typical, although it kept the four worst delays (16, 2, 25 and 11 ns).

adc_dc's fit_low deck at typical (eight conversions near 0.06 V at code 66, DAC and comparator extracted), run outside signoff on an otherwise idle machine:

| Deck | Iterations | Time points | CPU, both decks side by side at 17:50 UTC | CPU, one after the other at 17:43 and 17:46 UTC |
|---|---|---|---|---|
| commit 4d369db: 13 strobes, reltol=3e-4 | 156910 | 46101 | 152.3 s (18.4 s per simulated us) | 168.2 s (20.3 s per us) |
| this design: 10 strobes, reltol=3e-4 chgtol=3e-14 | 120524 | 33714 | 124.6 s (15.0 s per us) | 157.2 s (19.0 s per us) |

The iterations fall by 23 %. The CPU seconds of the two timings disagree by more than their difference, which is the machine and not the decks.

The converter, adc_power and dac_trim decks bound the time step at 10 ns instead of the print step of 1 or 2 ns, because between the clock edges the arrays only settle and the step control alone keeps the edges fine. The table compares the bounds on decks run outside signoff at typical with the DAC and comparator extracted (two conversions at inputs near code 512 and trim code 64 for the converter, the plate-step decks of dac_trim at mid code and the search codes). Bypassing converged devices (`bypass=1`) saved a fifth of the load time as well, but moved the comparator's input at the last decisions by up to 0.18 mV, so it is not used.

| Deck | Bound on the step | Iterations | Time points | Largest change against the old bound |
|---|---|---|---|---|
| converter, no ripple | 1 ns (old) | 30862 | 8735 | reference |
| converter, no ripple | 4 ns | 27936 | 7384 | 1 uV at a decision |
| converter, no ripple | 10 ns (adopted) | 27407 | 7165 | 2 uV at a decision |
| converter, ripple at a 16 ns delay | 1 ns (old) | 35167 | 9897 | reference |
| converter, ripple at a 16 ns delay | 10 ns (adopted) | 32241 | 8870 | 4 uV at a decision |
| converter at slow_cold, no ripple | 10 ns (adopted) | | | 1 uV at a decision against 1 ns |
| dac_trim, plate steps at three codes | 2 ns (old) | 33778 | 9887 | reference |
| dac_trim, plate steps at three codes | 10 ns (adopted) | 30580 | 8479 | 0.0002 LSB of weight error |
| dac_trim, trim bits at eight codes | 2 ns (old) | 29071 | 8490 | reference |
| dac_trim, trim bits at eight codes | 10 ns (adopted) | 26445 | 7303 | 0.3 uV of a step |

adc_power at typical reads 18.44 uA with the new bound, as before. The sweep of adc_ripple moved by up to 5 uV with a 5 ns bound and stays at its old step, and comp_delay's decision time moved by 0.2 to 0.5 ns with a bound of 0.5 or 1 ns, so its 0.1 ns step stays. signoff/sar_dac.toml runs dac_trim for its only row, the trimmed error, and skips the trim bank's decks, whose rows signoff/soatrim.toml judges.

### Whole CI run

The clean-clone `bash .ci/run` of commit b492917 and that of the landed commit fecf574 were started together at 17:02 UTC on 2026-12-21 on this project's 8-core machine, each in a clone of its own with a copy of shared/ beside it, an empty HOME and CI=true, and each held to four of the eight cores by `taskset`, so signoff ran four runs at a time in each and neither took cores from the other. Each run was sampled from /proc every half second by `python3 soatrim/cpu_profile.py`, which adds up the CPU seconds by signoff's run folder. Both runs passed (exit 0): signoff/sar_dac.toml and signoff/sar_comp.toml ended SIGNOFF PASS, signoff/soatrim.toml SIGNOFF OPEN with model_cal_dnl as its only failed row (listed in `signoff/pending`), its six faults caught, and `make test` passed 413 tests on b492917 and 403 on fecf574.

| | b492917 | fecf574 (landed) |
|---|---|---|
| CPU time of the whole run, user + system (the script's `times`) | 29036.5 + 260.7 = 29297 s | 28538.0 + 243.8 = 28782 s |
| wall time on four cores | 8428 s (2 h 20 min) | 8321 s (2 h 19 min) |

| CPU seconds by bench, corners, draws and faults added up | b492917 | fecf574 |
|---|---|---|
| adc_ripple | 14978 | 14846 |
| adc_dc | 5296 | 5291 |
| make test, the builds and the other processes outside signoff's runs | 2800 | 2734 |
| dac_trim in signoff/soatrim.toml | 1721 | 1474 |
| model | 1560 | 1496 |
| adc_trim | 651 | 693 |
| comp_delay in signoff/soatrim.toml | 467 | 536 |
| dac_trim in signoff/sar_dac.toml | 445 | 341 |
| logic_flow | 427 | 473 |
| sample_tau | 325 | 272 |
| adc_power | 252 | 250 |
| comp_delay in signoff/sar_comp.toml | 188 | 183 |
| logic_bench, comp_noise, logic_reset | 77 | 87 |

The run of b492917 costs 515 CPU-s (1.8 %) more than the landed one. dac_trim reads four more trim codes in the bank's run at each corner, and at the code that it finds on the drawn array, 63 rather than the mid code 64, it runs that code's plate steps as a deck of its own, at the run's corner and at typical, in signoff/soatrim.toml and in signoff/sar_dac.toml alike. Between the two columns the CPU seconds of an unchanged bench differ by up to a fifth with the state of the machine (comp_delay, sample_tau). About half the run is adc_ripple's eight conversions at each of five settings in seven runs, which the plan's four ripple delays, the specification's eight codes and the locked corners and draws fix. The whole run takes 8.1 CPU-hours, so on four cores it already ends after 140 minutes, past CI's 120, and on two cores it would take at least four hours. The cut to 60 % of the landed run that the plan asks for is not reached (`ci-cpu` in `signoff/pending`).

The clean-clone `bash .ci/run` of commit 059704b, which differs from b492917 only in its documents, `signoff/pending` and a refactor of the layout script that draws the same GDS, ran at 21:54 UTC on 2026-12-21 on a later 8-core machine with all eight cores and nothing else running, with a copy of shared/ beside it, an empty HOME and CI=true. It passed (exit 0) with the same verdicts and figures as the run of b492917, in 7578.2 + 139.6 = 7718 CPU-s (the script's `times`) and 24 min 24 s of wall time. That is a quarter of the CPU seconds of the same work above, so a CPU time is compared only with one measured beside it on the same machine.

## Documents

`doc/datasheet.rst` is the macro's reference manual: pins, frame timing, electrical characteristics at each corner, the model, the production trim and its file format, power-up and layout. Its plots are made by `make datasheet-plots`, which runs its own benches (`signoff/datasheet/soatrim_datasheet.toml`) through `signoff sim` and takes about 14 CPU-minutes. `doc/design_review.rst` holds the design review's findings with their fixes and the runs that cover them, and `doc/failures.rst` the design failures met on the way.
