Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand arithmetic on the kit's model files. Each finding below was fixed in the plan before the first circuit was drawn. A second reading of the plan added case S1, a review of the first circuit's sign-off added cases C1 to C7, and a review of the comparator's strobe gating added cases G1 to G5. The last column names the bench, test or pending row that covers each case. A figure given here names the run that made it and whether it comes from the model, the schematic or an extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Bottom-plate tracking lags the input by tau(VIN) times its slope. A gate whose time constant varies by 2.5 ns over the range gives HD2 near -54 dBc with a full-scale sine at 490 kHz.
     - blocks model_sndr
     - Sampling time constant 2 ns or less, varying by 0.5 ns or less over 0 to 1.2 V at every corner. Low-threshold transmission gates in sar_sample, widths scaled with each plate.
     - sample_tau, rows ``sample_tau_max`` and ``sample_tau_spread`` at every corner (steps onto 0, 0.4, 0.8 and 1.2 V). The model bench measures tau at 0, 0.3, 0.6, 0.9 and 1.2 V at every corner, and each draw's sampled plates lag by tau(VIN) times the sine's slope (``model_sndr``).
   * - DR2
     - The noise budget mixed input-referred and top-node terms and set the comparator at -40 C. Referred to the input at fast_hot the plan gave 56.3 dB at the median draw.
     - blocks model_sndr
     - Budget restated at the input and at fast_hot, comparator target 150 uV at 125 C, total about 510 uV (58.4 dB).
     - comp_noise at every corner (printed). The model adds the comparator noise from .noise, kT/C on both top plates, unit mismatch, tracking, offsets and supply coupling at the run's corner (``model_sndr``, 10th percentile of 200 draws, every corner).
   * - DR3
     - Full scale equal to VREF leaves no room for comparator offset, so a full-scale sine clips and the ends of the rail read as one code.
     - blocks model_sndr and the range
     - No Cd1. The MSB segment samples on 15 Cu and the 32 Cu LSB plate sits at VREF while tracking, so 0 to 1.2 V maps to codes 32 to 992.
     - adc_dc range inputs at 0 V and 1.2 V (``code_at_zero``, ``code_at_full``, ``range_residual_lsb``). Each model draw carries a comparator offset from the spread of 32 mismatch draws and converts a sine spanning 0 to 1.2 V (``model_sndr``).
   * - DR4
     - Cp3 is fixed in fF while Cu moves +18 % and -16 % with the cap corner, so a trim code held from typical leaves about 0.09 LSB for each Cu of non-MIM capacitance on the LSB node.
     - blocks dac_trimmed_error at fast_hot
     - Extracted Cp3 held to 1 Cu. Cd2's fixed part and the trim bank's mid-code capacitance built from Cu units.
     - dac_trim held-code drift at slow_cold and fast_hot, and the extracted Cp3 it prints (``cp3_cu``, ``cp3_ff``). signoff/sar_dac.toml holds the extracted DAC to 0.25 LSB after trim at every corner (``dac_trimmed_error_extracted``).
   * - DR5
     - Bits drawn as single plates of different sizes lose their ratio at the cap corners through the MIM edge term, so the 63 to 64 carry is not monotonic at slow_cold.
     - blocks trim_step
     - Every trim bit made of identical trim units, each with its own identical switch.
     - dac_trim ``trim_step_cu`` at every corner, the largest of the steps summed from the bits and those measured across codes 31/32, 63/64 and 95/96. In the drawn bank every trim node has the same static lines under it.
   * - DR6
     - 37 MHz is exactly 37 periods of a 1 us frame, so every conversion meets the ripple at one phase, and the figure depends on a delay left to chance.
     - degrades ripple_shift
     - adc_ripple sweeps the ripple delay and reports the worst shift. P-only coupling through the sampling gates is part of the budget.
     - adc_ripple, every corner and mismatch draw.
   * - DR7
     - With N bottom plates tied straight to VSS, a 50 mV VDDA edge coupled through the input pair moves the P top node by about 24 mV and the N node by 9 mV.
     - blocks ripple_shift
     - N bottom plates held at VSS by dummy drivers of the P sizes, PMOS and NMOS on-resistance matched. comp_delay drives the comparator through the real arrays and drivers.
     - comp_delay and adc_ripple.
   * - DR8
     - At ss, -40 C and 1.62 V a regular-threshold gate has no strong-inversion path near 0.8 V, about 190 times slower than at the rail.
     - degrades conversion at slow_cold
     - Low-threshold NMOS and PMOS gates in sar_sample, sized for 0.8 V at slow_cold with VDDA at 1.595 V.
     - adc_dc range input at 0.8 V at every corner.
   * - DR9
     - The first EOC after reset published a code that was never converted, and a changed digit in a code file passed every file check.
     - degrades the production trim
     - DOUT and EOC held until the first complete frame after reset. The code file ends with a CRC-32 of its records.
     - tests/test_trim.py (one changed digit, truncation, reordering), and the logic reset test (``logic_reset_unknown``).
   * - DR10
     - EOC was defined both as a code change and as a pulse every frame, so at a steady rail the first reading would never pulse again.
     - cosmetic
     - EOC pulses at every DOUT update.
     - The logic bench (``logic_bench_conversions``).
   * - S1
     - The ripple period is 27.0 ns, so four delays a quarter period apart place its edges at only two positions. An edge 5 ns before the sampling instant with a 2 ns decay reads 0.25 LSB where another delay reads up to 3 LSB.
     - degrades ripple_shift
     - adc_ripple first sweeps the delay over a whole ripple period in 1 ns steps, reading the comparator input just before the MSB decision of one conversion, where the sampling instant's P-only coupling lands, then runs the eight conversions at the four worst delays.
     - adc_ripple (``sweep_worst_mv``, ``shift_lsb``).
   * - C1
     - The first circuit's clean-clone sign-off took 7.4 CPU-hours and 64 minutes on 8 cores, with up to four ngspice runs inside each command bench, so a 2-core machine could not finish inside CI's 120 minutes.
     - blocks CI
     - Every bench runs one ngspice at a time. The converter decks run at reltol=3e-4 (decisions shown to follow the comparator input to well under 0.2 mV), start in the tracking state and stop just after their last EOC. The trim search takes twelve inputs a code instead of sixteen.
     - The CPU time of the final clean-clone ``bash .ci/run``, recorded in the README. A second pass gated the comparator's strobe (cases G1 to G5), moved the converter decks to chgtol=3e-14 with the decisions shown to follow the residue at every corner (project rows ``decision_overlap`` and ``trim_decision_overlap``), and runs the typical trim search once (adc_trim, project row ``trim_code_held``).
   * - C2
     - The converter benches started with the bottom plates at VREF, and the first reset dumped their charge into the VCM decoupling, so every run converted with VCM 60 to 140 mV low and drifting back over about 5 us.
     - degrades every converter figure
     - The controller's reset holds the tracking pattern, and every converter deck starts its arrays and VCM in that state.
     - Project row ``vcm_error`` (adc_dc, 5 mV, sampling instants that no input step above 2 LSB precedes), every corner.
   * - C3
     - At fast_hot the range residual read 1 LSB (0.449 V converted to 394 where the fit put 393).
     - degrades conversion at fast_hot
     - Caused by the drifting VCM of C2. With the tracking start the same input converts to 393, also at reltol=1e-4.
     - adc_dc ``range_residual_lsb`` at every corner.
   * - C4
     - comp_delay at fast_hot decided +1 mV low after a low decision. The threshold search showed a +2.2 mV offset made by the tail's kickback, which the P and N plate drivers absorb at different rates.
     - blocks conversion at fast_hot
     - The preamp reset is released four slow inverters after the tail turns on, so integration starts once the plates have settled.
     - Project row ``comp_wrong_decisions`` (comp_delay, 0) at every corner, and comp_delay at six crossed corners.
   * - C5
     - The residual rows read whole codes at fitted code centres, so 0 LSB only says that the error is under half a code.
     - cosmetic
     - adc_dc prints the production procedure's boundary step measured at the run's corner with the held trim code (``held_boundary_error_lsb``).
     - adc_dc at every corner.
   * - C6
     - With eight inputs a side spaced 0.375 LSB the production procedure refused a boundary error below about -2.5 LSB, although the trim reaches about 3.7 LSB either way and a search setting sits 1 LSB further out.
     - degrades the production trim
     - Six inputs a side spaced 19/16 LSB reach 6.5 LSB, and the grid search follows the best-fitting set outwards before it refuses.
     - tests/test_trim.py (``test_boundary_error_bounds_the_trim_reach``, ``test_pick_trim_at_both_ends_of_the_reach``).
   * - C7
     - The blocks had been run only at the three locked corners, not at the crossings of supply, temperature and passives that the specification's ranges allow.
     - degrades every block row
     - The shortest bench of each block (sample_tau, comp_delay, dac_trim) is run at six crossed corners by ``make crossed``, outside CI.
     - ``make crossed`` (results in the README).

Comparator strobe gating
------------------------

The plan strobed the comparator at all thirteen rising edges of a frame, three of them while the plates track or float before the MSB trial. Those strobes decide nothing, cost comparator charge and, at the third, kick the floating top plates. The plan was changed so that the controller's ``cen``, a falling-edge register like the plate lines, opens a kit and2 cell on the comparator's clock for rises 4 to 13 only, and the comparator rests in reset otherwise. A kit clock buffer after the gate still drives the comparator. One reviewer who had no part in the change read it against the specification, the plan and the kit's cells, with short simulations on copies of the blocks (schematic and extracted comparator, schematic top level), and found the five cases below. Their figures come from those runs. The plan's wording changes with it: the comparator is strobed by the gated clock and evaluates while it is high, the controller has the output ``cen``, the comparator decides at rises 4 to 13 only, and its current budget is for ten strobes a frame.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Both controller testbenches connect the controller by name with ``.*``, so a new output port stops Icarus, and a check that cannot run fails.
     - blocks logic_bench_failures and logic_reset_unknown
     - ``cen`` is declared in both testbenches and is part of the reset test's unknown vector. The logic bench's behavioural comparator strobes only while ``cen`` is high, fails any strobe while the array is not driven and still counts ten decisions a frame. Changing the enable to start one step early or late fails the bench (11 or 9 decisions).
     - logic_bench and logic_reset.
   * - G2
     - If the ripple sweep's front end kept the gate but did not drive ``cen``, the line would float, and the sweep would strobe at rises 1 to 3 where the converter decks do not. In a schematic sweep of five delays at typical the clean MSB input moved from -0.281 to -0.423 mV.
     - degrades ripple_shift
     - ``cen`` is a port of the sweep's front end, low until fall 3 and high after, and the front end refuses any controller line of the top level that it does not drive. A log check for a singular matrix was not added, because the port check stops the floating line at its source.
     - adc_ripple at every corner and draw, and ``test_sweep_front_end_refuses_an_undriven_controller_line``.
   * - G3
     - comp_delay strobed at every edge, so no bench covered the frame's first decision after three idle periods in reset. Extracted comparator, reviewer's bench: the threshold after idle periods differs by 8 uV at typical and 78 uV at slow_cold from that after a strobe one period earlier.
     - cosmetic
     - comp_delay clocks the comparator through the same clock buffer and and2 cell, with ``cen`` passing strobes A and B of each test only, so each strobe A follows three idle periods and each strobe B an opposite decision.
     - comp_delay at every corner (``comparator_decision``, ``comp_wrong_decisions``).
   * - G4
     - The and2 cannot glitch in normal operation, but a reset while CLK is high clears ``cen`` at once and cuts that strobe short. The cell's delay is 0.26 to 0.56 ns over the corners, not 0.1 to 0.2 ns.
     - cosmetic
     - No circuit change, because reset forces the tracking state and the next decision rewrites the comparator's output latch. The top level's comment states the case.
     - logic_reset (reset while CLK is high).
   * - G5
     - The current budget still counted thirteen strobes. The extracted comparator alone drew 21.4 uA from VDDA with thirteen strobes and 16.3 uA with ten at typical, while the and2 and the ``cen`` line add to VDDD.
     - cosmetic
     - Budget restated for ten strobes. The top level carries wire-load estimates for the gated clock (20 fF) and ``cen`` (10 fF).
     - adc_power (``analog_current``).

Start-up calibration
--------------------

The second mode measures each MSB capacitor's error and the segment weight at start-up with a six-bit calibration DAC on the LSB node, and corrects every trial in the analog domain. One reviewer who had no part in the plan of the mode read it against the specification and the built design's files, and worked the five cases below by hand arithmetic. Each was fixed in the plan before the mode was built. The controller's side of the mode and the model's are built. The calibration bank, its drivers, the N array's drivers and the bench cal_measure are not built yet, so the cases that need them are covered by the rows of ``signoff/pending`` named below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Every P plate of the LSB segment takes part in the pattern, so a residue converted on the P array can only move one way from zero (-31 to +0.875 LSB), and only parts whose offset lies between 0 and 0.875 LSB would convert.
     - blocks every row of the mode
     - The residue is converted on the N array, by a successive approximation of N plates 4 to 0 and the N bank's three fractional bits from a pedestal of 16 LSB, which spans plus and minus 16 LSB in steps of 1/8 LSB. Those N plates get real drivers, which hold the dummies' levels in the production mode.
     - The controller converts each residue on ``nplate`` and ``nbank`` from the pedestal, and the logic bench runs the calibration against a DAC of plates in the testbench with offsets of plus and minus 10 LSB (cases 1 and 2) and checks every N trial and each measured quantity within one step. The model counts clipped measurements over the 200 draws at every corner (none in the runs on commit a7b681a). The N drivers are not built (``cal-drivers`` in ``signoff/pending``).
   * - K2
     - In the polarity where the LSB segment falls, the LSB node swings to 0 V and each open trim unit's node to about -0.3 V, where its switch and the LSB node's reset switch conduct. Every 10 mV lost on the open nodes moves the residue by 0.125 LSB, in one polarity only.
     - degrades, probably blocks at fast_hot
     - Only the polarity with the LSB plates rising is measured, and the offset is removed with null frames instead of the opposite polarity.
     - The logic bench checks patterns A and B of every calibration frame, so a falling LSB segment fails it. The lowest voltage of the LSB node and of every open trim unit's node is to be printed by cal_measure, which is not built (``cal-measure`` in ``signoff/pending``).
   * - K3
     - Exchanging the patterns at each change of polarity flips the whole segment and kicks VCM by about 0.12 V, so one polarity samples VCM low and the other high, and the comparator's common-mode slope biases every residue by about 0.06 LSB.
     - degrades the mode's transition error
     - One polarity, pattern A held for each quantity, null frames interleaved with the measurement frames, and a change of quantity moves only MSB plates (15 mV at most).
     - The logic bench checks the frame order (null, measure, measure, null, four times a quantity) and that a change of quantity moves only MSB plates. The model applies the VCM kick of the MSB plates that move at each change of quantity in every draw (``model_cal_sndr``, ``model_cal_dnl``). VCM at every sampling instant is to be printed by cal_measure, which is not built (``cal-measure``).
   * - K4
     - The 37 MHz ripple is locked to the 13-period frame, so eight frames meet it at one phase and averaging does not remove a per-decision shift of up to 0.75 LSB.
     - degrades the mode's transition error and the DNL
     - Calibration frames last 14 periods, so the eight frames of a group meet the ripple at eight phases, with a budget of 0.25 LSB on the change of the comparator input at any decision under the ripple.
     - The logic bench counts 14 periods in every calibration frame. The model meets the ripple at each decision of every 14-period frame, from a sweep that resolves its spikes, and prints the DNL with and without it. The budget of 0.25 LSB a decision is missed (0.47 mV at typical and 0.80 mV at slow_cold in the model bench's sweep), so ``model_cal_dnl`` is listed as missed in ``signoff/pending``. ``make calibration`` with the ripple belongs to the whole start-up on transistors, which is not built.
   * - K5
     - The production mode alone took 2.81 and 3.16 CPU-hours in CI, and cal_measure with eight frames a polarity would add 500 to 630 CPU-seconds a corner.
     - blocks the CI aim
     - cal_measure runs one null and one measurement frame a quantity, since transients carry no noise, and the run is cut before the mode lands, to 60 % of the landed run's CPU time or less, measured side by side on one machine.
     - The clean-clone CPU time of ``bash .ci/run`` beside that of the landed commit, measured side by side on one machine, with the CPU seconds of each bench, in the README (Simulation cost). The cut to 60 % is not reached yet (``ci-cpu`` in ``signoff/pending``), and cal_measure is not built.
