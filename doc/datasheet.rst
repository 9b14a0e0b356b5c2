soatrim datasheet
=================

soatrim is a 10-bit successive-approximation ADC hard macro for sky130 that converts a core rail between 0 and 1.2 V at 1 MS/s. A pseudo-differential split MIM capacitor DAC samples the input on the bottom plates of its MSB segment, a dynamic comparator with a PMOS input pair decides, and a synchronous SAR controller walks the ten bits in thirteen periods of a 13 MHz clock. The LSB-segment node of the DAC carries a trimmable capacitor Cd2, set once at production test through the TRIM pins, which cancels the top-plate parasitic Cp3 that would otherwise bend the weight of the LSB segment. Offset and gain are removed by a two-point fit in the host, and nothing else is trimmed.

The macro is built from four hand-written SPICE blocks (sar_sample, sar_dac, sar_comp and sar_drv in ``spice/``) and the SystemVerilog controller ``rtl/sar_ctrl.sv``. The DAC and the comparator are drawn in Magic from the kit's device generators, and the controller is placed and routed by the kit's OpenROAD flow.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - VIN
     - input
     - 0 to 1.2 V
     - rail under measurement, sampled on the MSB-segment bottom plates
   * - VREF
     - supply
     - 1.2 V
     - reference for the plate drivers and the VCM divider
   * - VDDA
     - supply
     - 1.62 to 1.98 V
     - comparator and sampling gates
   * - VDDD
     - supply
     - 1.62 to 1.98 V
     - controller and its boundary cells
   * - VSS
     - ground
     -
     - common ground
   * - CLK
     - input
     - VDDD
     - 13 MHz, 50 % duty
   * - RST_N
     - input
     - VDDD
     - active low, asserted asynchronously, released on a falling clock edge
   * - TRIM[6:0]
     - input
     - VDDD
     - static Cd2 code, about 0.12 Cu (0.06 LSB) a code, mid code 64
   * - DOUT[9:0]
     - output
     - VDDD
     - result, straight binary, updated at fall 0 of every frame
   * - EOC
     - output
     - VDDD
     - one-period pulse at every DOUT update, whether or not the code changed

Transfer function
-----------------

The MSB segment samples on 15 Cu, so the DAC's full scale is 16/15 of VREF, and the 32 Cu plate of the LSB segment sits at VREF while the input is tracked. One LSB is VREF/960 (1.25 mV), and an ideal converter gives code 32 at 0 V and code 992 at 1.2 V. The 40 mV left at each end holds the comparator's offset and the gain error, which the host removes with a two-point fit, code = gain x (VIN/LSB + 31.5) + offset, taken from two groups of eight inputs an eighth of an LSB apart near 5 % and 95 % of the range.

Frame timing
------------

A frame lasts thirteen clock periods (1 us). The comparator decides on the rising edges of CLK while its strobe gate is open, and the controller captures each decision on the next falling edge, so the DAC settles during the low half period (38 ns).

.. list-table::
   :header-rows: 1

   * - Edge
     - Action
   * - fall 0
     - DOUT takes the previous frame's result and EOC is asserted for one period. TS rises and resets the top plates and LSB nodes to VCM, the sampled plates' drivers release, the 32 Cu LSB plate goes to VREF and the other LSB plates to VSS.
   * - rise 1
     - SB rises, and the MSB bottom plates track VIN.
   * - fall 2
     - TS falls. This is the sampling instant.
   * - rise 3
     - SB falls.
   * - fall 3
     - The MSB trial (code 1000000000) is applied and the comparator's strobe gate opens (``cen``).
   * - rise 4 to rise 13
     - Decisions for bits 9 to 0.
   * - fall 4 to fall 12
     - Each decision is captured and the next trial set.

The input is tracked for 1.5 periods (115 ns) with both switches closed. While RST_N is low the controller holds the tracking state (TS high, the sampling gates on, plate 5 at VREF and the other LSB plates at VSS), and DOUT and EOC stay low until the first frame after reset has been converted.

Electrical characteristics
--------------------------

The limits are the specification's. The figures below were made by ``signoff run signoff/soatrim.toml`` in the clean-clone CI run of commit b492917, except the controller's rows, which come from a flow run of the controller before its start-up calibration logic. Every figure is at one of the three locked corners: typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 125 C, resistors and capacitors low). The DAC and the comparator are simulated from their extracted layouts (capacitance only), and the sampling gates, the plate drivers and the kit cells from their schematics. "Model" marks a figure of the Python model, whose parameters come from block simulations at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 12 8

   * - Characteristic
     - Limit
     - typical
     - slow_cold
     - fast_hot
     - From
     - Bench
   * - Resolution
     -
     - 10 bits
     -
     -
     -
     -
   * - Conversion rate, 13 MHz clock
     -
     - 1 MS/s
     -
     -
     -
     -
   * - Residual after trim and fit, DC inputs across the range
     - 1 LSB at typical, 1.5 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted DAC and comparator
     - adc_dc
   * - Residual after trim and fit, eight inputs across the mid-scale boundary
     - 1 LSB at typical, 1.5 LSB
     - 0 LSB
     - 0 LSB
     - 0 LSB
     - extracted
     - adc_dc
   * - Boundary step at code 66, which the search at transition 512 alone finds and adc_dc holds, not the production code (whole converter)
     -
     - -0.118 LSB
     - -0.110 LSB
     - -0.333 LSB
     - extracted
     - adc_dc
   * - Code at 0 V and at 1.2 V
     -
     - 32, 991
     - 32, 990
     - 32, 992
     - extracted
     - adc_dc
   * - Boundary weight error after trim, DAC with its drivers, code found at typical
     - 0.25 LSB
     - 0.010 LSB
     - 0.057 LSB
     - 0.096 LSB
     - extracted DAC
     - dac_trim
   * - The same, code found per mismatch draw (10 draws at typical)
     - 0.25 LSB
     - 0.0017 to 0.047 LSB
     -
     -
     - extracted DAC
     - dac_trim
   * - Boundary weight error before trim, mid code
     -
     - -0.084 LSB
     - -0.015 LSB
     - -0.170 LSB
     - extracted DAC
     - dac_trim
   * - Unit capacitor Cu
     - 20 fF at least
     - 23.7 fF
     -
     -
     - extracted DAC
     - dac_trim
   * - Trim reach below and above 63 Cu
     - 4 Cu at least
     - 7.37, 7.61 Cu
     - 7.57, 7.53 Cu
     - 7.13, 7.71 Cu
     - extracted DAC
     - dac_trim
   * - Largest trim step
     - 0.2 Cu
     - 0.166 Cu
     - 0.161 Cu
     - 0.173 Cu
     - extracted DAC
     - dac_trim
   * - Cp3, non-MIM capacitance on the LSB node
     -
     - 14.5 fF
     - 14.7 fF
     - 14.3 fF
     - extracted DAC
     - dac_trim
   * - Comparator decision, 1 mV, after an opposite decision
     - 12 ns at slow_cold
     - 5.40 ns
     - 9.80 ns
     - 3.83 ns
     - extracted comparator
     - comp_delay
   * - Comparator input noise (estimate from .noise)
     -
     - 59.2 uV
     - 42.9 uV
     - 79.4 uV
     - extracted comparator
     - comp_noise
   * - Comparator offset, one sigma (32 held preamps)
     -
     - 2.96 mV
     - 3.11 mV
     - 2.82 mV
     - extracted comparator
     - model
   * - Tracking time constant, largest over 0 to 1.2 V, and its spread
     - 2 ns, 0.5 ns (project rows)
     - 0.139, 0.052 ns
     - 0.335, 0.249 ns
     - 0.115, 0.028 ns
     - schematic sampler, extracted DAC
     - sample_tau
   * - Mean code shift under 50 mV p-p 37 MHz ripple through 1 ohm
     - 1 LSB (0.5 LSB stretch)
     - 0.25 LSB
     - 0.375 LSB
     - 0.25 LSB
     - extracted
     - adc_ripple
   * - The same over 4 mismatch draws at typical
     - 1 LSB
     - 0.125 to 0.375 LSB
     -
     -
     - extracted
     - adc_ripple
   * - VCM less VREF/2 at sampling, steady input
     - 5 mV (project row)
     - 0.90 mV
     - 0.73 mV
     - 1.40 mV
     - extracted
     - adc_dc
   * - VCM move after a large input step
     -
     - 21.1 mV
     - 22.5 mV
     - 19.8 mV
     - extracted
     - adc_dc
   * - Analog and reference supply current at 1 MS/s
     - 30 uA at typical
     - 18.4 uA
     -
     -
     - extracted
     - adc_power
   * - SNDR after trim, 497.8 kHz, 10th percentile of 200 draws
     - 56 dB at least
     - 58.22 dB
     - 57.10 dB
     - 58.05 dB
     - model
     - model
   * - SNDR after trim, median of 200 draws
     -
     - 59.25 dB
     - 59.03 dB
     - 58.87 dB
     - model
     - model
   * - DNL after trim, 90th percentile of 200 draws
     - 0.5 LSB, stretch (missed)
     - 0.83 LSB
     - 1.00 LSB
     - 0.75 LSB
     - model
     - model
   * - Boundary weight error at code 66, the code of the search at transition 512 alone, not the production code: model, extracted plate steps
     -
     - -0.183, -0.197 LSB
     - -0.118, -0.130 LSB
     - -0.260, -0.282 LSB
     - model, extracted DAC
     - model
   * - Model against extracted DAC
     - 0.1 LSB
     - 0.014 LSB
     - 0.012 LSB
     - 0.022 LSB
     - model, extracted DAC
     - model
   * - Controller setup slack, slow and fast Liberty, 5 % derate
     - 0 ns at least
     - 2.284, 4.391 ns
     -
     -
     - routed
     - logic_flow
   * - Controller hold slack, slow and fast Liberty, 5 % derate
     - 0 ns at least
     - 0.117, 0.078 ns
     -
     -
     - routed
     - logic_flow
   * - Controller routing violations
     - 0
     - 0
     -
     -
     - routed
     - logic_flow
   * - Controller power at 13 MHz
     -
     - 57.4 uW
     -
     -
     - routed, typical Liberty
     - logic_flow

The noise of the clocked comparator is an estimate from .noise over the preamp's integration time, since ngspice has no periodic noise analysis. The model adds it to every decision as a random input of that rms value.

The model
---------

``soatrim/model.py`` converts with the charge equations of the split array. The two top-plate nodes obey C_M V_M - Ca V_L = sum(C_pM V_p) and -Ca V_M + C_L V_L = sum(C_pL V_p), so each plate's weight on the MSB top node is w_p = (C_L C_pM + Ca C_pL) / (C_M C_L - Ca^2). The bench ``benches/model.py`` takes every parameter from block simulations of its own at the run's corner, through the corner's models and the extracted netlists:

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - Plate couplings to both nodes, the bridge, both node totals at every trim bit, VCM's decoupling and divider
     - AC analysis (1 MHz, 1 kHz for the divider) of the extracted array with its drivers, every plate held low and each node driven in turn
   * - Unit mismatch
     - 256 separate units of the array's size in one run with the kit's mismatch model on and a fixed seed, giving the relative spread of one unit (0.148 % at typical). Every unit of a draw scatters by that much, and each trim bit like units of its own capacitance.
   * - Cp3
     - contained in the LSB node's total, which holds everything on the node that is not a MIM unit
   * - Tracking error
     - sampler transient at 0, 0.3, 0.6, 0.9 and 1.2 V (the 8 Cu plate stands for the 4 Cu and 2 Cu plates), each plate sampling VIN - tau(VIN) dVIN/dt
   * - kT/C
     - kT over the MSB node's capacitance, on each top plate
   * - Comparator noise
     - .noise over the preamp integration time, added to every decision
   * - Comparator offset and its common-mode dependence
     - the nominal comparator's threshold from strobed ramps at 0.6 V; its slope against common mode and the spread of both over 32 mismatch draws from the preamp held at its operating point, which leaves out the latch's own offset
   * - Common-mode kick
     - each frame moves VCM by the MSB plates' capacitance times the input step over the decoupling, and the divider pulls it back between frames; the comparator's threshold follows through its common-mode slope
   * - Supply coupling
     - change of the comparator input at the MSB decision under the specification's ripple (50 mV peak to peak, 37 MHz, through 1 ohm) at 22 delays 1.25 ns apart over one ripple period and three more 0.25 ns apart at each spike, from the whole front end; every decision of a draw meets the ripple at its own phase, and each draw has its own delay

Each of the 200 fixed-seed draws is trimmed by the production procedure itself on codes that the model converts at typical, holds that code at the run's corner, takes the two-point fit, and converts a coherent sine of 2039 cycles in 4096 samples (497.8 kHz) spanning 0 to 1.2 V. The DNL comes from a noise-free ramp of 64 inputs an LSB. A draw whose code files the procedure refuses keeps the mid code and is counted. The model's boundary weight error at code 66, the code that the search at transition 512 alone finds and adc_dc holds, not the production code, is compared with the plate-step simulation of the extracted DAC (the one that dac_trim makes) at every corner, and the difference is the agreement row.

Production trim
---------------

The Cd2 code is found once, at typical, 1.8 V and 27 C, and held at every other condition. The tester converts two code files, at trim codes 48 and 80, each of twelve DC inputs straddling every MSB-segment transition (six on each side, 1.19 LSB apart, their phases interleaved between transitions). A part whose offset is more than a few LSB needs its inputs moved by that offset, which the model's tester takes from a two-point fit at code 48 before the search. ``python3 -m soatrim.trim pick FIRST SECOND --transition all`` reads both files, estimates the boundary weight error of each at every transition, and picks the code where the straight line through the two errors crosses zero, so a wrong sign or scale of the trim is found from the data. Without ``--transition all`` the command reads transition 512 alone, which picks code 66 on the extracted DAC, where the boundary weight error at fast_hot misses 0.25 LSB. A code moves the boundary by about 0.06 LSB. The two-point fit follows at the chosen code.

Where a code file also holds, at every transition, a ramp of 35 inputs 1/8 LSB apart from 2.75 LSB below the transition to 1.5 LSB above it (615 records with the reach inputs that lie farther out), the boundary weight error is 1 LSB less the mean width of code T-1 counted on the ramps. The transitions' inputs are offset from one another by fifteenths of a step, in an order that does not follow the codes, so the part's offset averages out. Where a ramp does not hold code T-1, or no input reads it, the error comes from a fit of two parallel lines to the codes around each transition, as for the twelve inputs at code 512 alone of the search on transistors (adc_trim). That fit reads about 0.09 LSB low on the drawn array, whose 1, 2 and 4 Cu plates carry wiring of their own and make the codes next to each transition 1.3 % wider than the segment's mean. The search on the extracted DAC's plate steps (dac_trim) uses the ramps and picks code 63.

A code file is ASCII with one record a line:

.. list-table::
   :header-rows: 1

   * - Line
     - Content
   * - 1
     - ``soatrim-codes 1``
   * - 2
     - ``plan trim=CODE records=N``
   * - 3
     - ``plan inputs=V0,V1,...``, every input in volts with seven decimals, in the order converted
   * - 4 to N+3
     - ``INDEX VOLTS CODE``, the index counting from 0 and the input repeating the plan's
   * - N+4
     - ``end records=N crc32=XXXXXXXX``, the CRC-32 of lines 2 to N+3 joined by line ends

The procedure refuses a file that is truncated, reordered, garbled or changed in one digit, and one whose codes lie more than 32 codes from every transition or fewer than three on either side of one.

Start-up calibration
--------------------

The second mode calibrates the DAC after every release of RST_N. The controller's side of it and the model's are built, while the calibration bank on the LSB node, its drivers and the N plates' drivers are not yet, so the macro's top level holds the controller's ``cal`` input low and CAL and CAL_DONE are not yet pins of the macro. The mode has not run on transistors.

With ``cal`` high the controller first holds the tracking state and then pattern A of the first quantity with TS high for 96 frames of 13 periods, so VCM settles. It then runs 160 frames of 14 periods. The first 112 set Cd2's code by a successive approximation of the seven trim bits on the sign of r6, the segment weight. The other 48 measure r7, r8 and r9, the errors of the 2, 4 and 8 Cu capacitors against everything below them, at that code. Each quantity takes eight measurement and eight null frames (null, measure, measure, null, four times over). The LSB plates only ever rise, and every residue is converted on the N array from a pedestal of 16 LSB in steps of 1/8 LSB. The terms d7 = r7, d8 = r8 + d7 and d9 = r9 + d8 + d7 are held in 1/8 LSB. At every later trial the P calibration bank takes 32 less the terms of the MSB bits set, saturated at 0 and 63. CAL_DONE rises 3488 periods (268.3 us) after the first frame starts, and the first EOC follows one frame later. With ``cal`` low, CAL_DONE rises with the first frame and the bank and N lines hold their production levels.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Pattern A (P array, held)
     - Pattern B (P array, measurement frames)
     - Ideal residue
   * - r6
     - plate 6 high, the LSB segment and the bank's 1 LSB bit low
     - plate 6 low, plates 5 to 0 and the bank's 1 LSB bit high
     - W6 - (W_L + 1) = 0
   * - r7, r8, r9
     - plate i high, the plates below it and the bank's 1 LSB bit low
     - plate i low, the plates below it and the bank's 1 LSB bit high
     - W_i - (sum of W_j below + W_L + 1) = 0

.. list-table::
   :header-rows: 1

   * - Figure of the start-up calibration
     - typical
     - slow_cold
     - fast_hot
     - Source
   * - model_cal_sndr (project row, 56 dB at least), 10th percentile of 200 draws (median)
     - 58.9 dB (59.8)
     - 57.5 dB (59.6)
     - 58.9 dB (59.4)
     - model
   * - model_cal_dnl (project row, 0.5 LSB at most), 90th percentile, with the ripple / without
     - 0.63 / 0.23 LSB
     - 0.98 / 0.20 LSB
     - 0.45 / 0.29 LSB
     - model
   * - MSB transition error after calibration, 90th percentile, with the ripple / without
     - 0.56 / 0.23 LSB
     - 0.80 / 0.20 LSB
     - 0.41 / 0.29 LSB
     - model
   * - each measured quantity less its true value, 90th percentile
     - 0.15 to 0.18 LSB
     - 0.15 to 0.18 LSB
     - 0.17 to 0.21 LSB
     - model
   * - trim codes found
     - 54 to 68
     - 57 to 68
     - 53 to 68
     - model
   * - spread of d7, d8, d9 (one sigma)
     - 0.27, 0.50, 0.94 LSB
     - 0.27, 0.48, 0.90 LSB
     - 0.27, 0.51, 0.96 LSB
     - model
   * - clipped measurements, draws whose bank saturates
     - 0, 4
     - 0, 3
     - 0, 2
     - model
   * - production mode for comparison: DNL, 90th percentile, with the ripple / without
     - 0.83 / 0.72 LSB
     - 1.00 / 0.75 LSB
     - 0.75 / 0.70 LSB
     - model
   * - logic_bench failures, conversions checked
     - 0, 11824
     - 
     - 
     - Icarus
   * - logic_reset unknown output bits
     - 0
     - 
     - 
     - Icarus
   * - controller: area, flip-flops, setup and hold slack at slow and fast, route violations, power
     - 140.3 um square, 121, 1.739 and 4.157 ns, 0.466 and 0.104 ns, 0, 139.8 uW
     - 
     - 
     - OpenROAD flow

The model figures come from the clean-clone CI run of commit b492917, with the model's parameters from the extracted DAC and comparator and the schematic sampler and drivers. The logic figures come from `signoff sim signoff/soatrim.toml logic_bench logic_reset logic_flow` on commit 704f5a7. The calibration meets the SNDR row at every corner. Its DNL meets 0.5 LSB at every corner without the ripple but not with it at typical and slow_cold, because the ripple moves single decisions by up to 0.47 mV at typical and 0.80 mV at slow_cold, above the 0.25 LSB a decision that the plan budgets. The MSB transition error after calibration is 0.20 to 0.29 LSB without the ripple against the plan's 0.125 LSB, because each quantity's null frames add noise of their own (about 0.08 LSB rms a quantity against the plan's 0.05) and r6 at the code found, 0.12 to 0.15 LSB at the 90th percentile, is left uncorrected (d6 = 0). The bank saturates in 1 to 2 % of draws, against the 0.35 % that the review estimated.

Power-up
--------

The macro needs no power-up sequence beyond holding RST_N low until the clock runs, as long as VIN does not rise ahead of VDDA, since the sampling gates' PMOS junctions would then conduct from VIN into VDDA. Every code is right from the first frame after RST_N is released, while VCM and the top plates are still settling, because both arrays sample the same VCM and its error stays in common mode. VCM itself comes from a divider of 2.4 MOhm on VREF with 8.1 pF of decoupling, and with the arrays hanging on it while they track it needs tens of microseconds to come within 1 LSB of VREF/2.

The figures below are from ``make powerup`` on commit 1ff043f (``benches/powerup.py`` through ``signoff sim`` at each corner, the DAC and comparator extracted, trim code 67). They were not run again on the present DAC. VDDA, VDDD and VREF ramp from 0 V in 10 us with VIN following, no node is preset, RST_N is released 1.02 us after the supplies are up, and 96 frames follow. A node counts as settled once it stays within 1.25 mV of VREF/2, and a code as right once it equals a code of the run's last eight frames.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - VCM, both top plates and both LSB nodes within 1.25 mV of VREF/2, from supplies up
     - 49.3 us
     - 62.3 us
     - 39.3 us
   * - the same, from the release of RST_N
     - 48.3 us
     - 61.3 us
     - 38.3 us
   * - first right code, at 0.6006 V and at 1.1606 V
     - frame 0
     - frame 0
     - frame 0
   * - its EOC, from supplies up
     - 2.23 us
     - 2.23 us
     - 2.23 us
   * - VCM less VREF/2 when frame 0 samples
     - -270 mV
     - -300 mV
     - -237 mV

A slower supply ramp shortens the settling time counted from supplies-up. The PMOS devices of the sampling gates have their n-wells on VDDA, so while VDDA is more than a diode drop below VIN their drain and source junctions are forward-biased and current flows from VIN into VDDA.

Layout
------

The areas are those of the CI run of b6527ee: the drawn blocks' GDS as signoff measures it, and the controller's die from its flow run.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Drawn by
   * - sar_dac (P array and N replica)
     - 24012 um2
     - ``layout/sar_dac.tcl``, Magic with the kit's MIM generator
   * - sar_comp
     - 4057 um2
     - ``layout/sar_comp.tcl``, Magic with the kit's device generators
   * - sar_ctrl
     - 77.1 um x 77.1 um (5944 um2), 242 cells of which 55 flip-flops
     - the kit's OpenROAD flow (``benches/logic_flow.py``, ``flow/``)

The DAC places the P array on the left and the N replica, mirrored, on the right, each a grid of 26 by 12 units at 4.8 um by 6.2 um inside a ring of dummies. The MSB row lies at the top edge, common-centroid about the centre column, with the bridge in the dummy row below it, and the LSB segment and Cd2 fill the rows below, with the trim bank beside them. The comparator's input pair is common-centroid, and its latch is mirrored about the pair. The sampling gates and the plate drivers are not drawn yet and are simulated from their schematics with estimated wire loads.

.. figure:: sar_dac_layout.png

   sar_dac, made by ``make layout-plot``.

.. figure:: sar_comp_layout.png

   sar_comp, made by ``make sar-comp-png``.

Plots
-----

Every plot below was made by ``make datasheet-plots`` on commit 91b8380, which runs its own benches through ``signoff sim`` at the stated corner with the DAC and comparator extracted (``signoff/datasheet/soatrim_datasheet.toml``) and reads nothing from a sign-off run.

.. figure:: model_sndr.png

   SNDR after trim of the model's 200 draws at typical, with the specification's 56 dB and the 10th percentile marked, beside the output spectrum of the 10th-percentile draw (4096 samples, 497.8 kHz). Model, parameters from the extracted DAC and comparator (run ``model``).

.. figure:: model_linearity.png

   DNL and INL after trim and fit of the 10th-percentile draw at typical, from a noise-free ramp of 64 inputs an LSB. The steps of INL fall at the MSB transitions, where each unit's mismatch lands, and the fine pattern of DNL comes from the ripple that each bit's decision meets at its own phase. Model (run ``model``).

.. figure:: dac_boundary_error.png

   Boundary weight error against trim code at typical: the plate-step simulation of the extracted DAC at nine codes, and the model's line for every code from the AC capacitances of the same extraction, with the specification's 0.25 LSB band and the held code 67 marked. Extracted layout (run ``dac_codes``).

.. figure:: comp_decision.png

   Decision time of the extracted comparator from the clock's rise to its output against the input between the top plates, after an opposite decision, at typical and at slow_cold, with the specification's 12 ns at slow_cold marked. Inputs of -0.1 and -0.2 mV are decided the wrong way after a high decision at both corners (marked x), which is the comparator's memory of about 0.2 mV. Every input from 0.5 mV up decides correctly (run ``comp_decision``).

.. figure:: ripple_delay.png

   Change of the comparator input at the MSB decision under the specification's ripple (50 mV peak to peak, 37 MHz, through 1 ohm on VDDA and VDDD) against the ripple's delay over one period, at typical, code 512. Whole front end on transistors, DAC and comparator extracted (run ``ripple_delay``).
