Design failures
===============

Each entry is a failure met while the design was built, with its cause and its fix.

Controller outputs stuck unknown in ngspice
-------------------------------------------

The first transistor-level conversion gave no EOC pulse, and every controller output stayed at the bridge's low level. The controller's reset synchroniser is asynchronous in assertion, and d_cosim starts the Icarus model with RST_N already low, so no falling edge ever reached the synchroniser and its flops stayed unknown. Every bench now starts RST_N high and pulls it low at 3 ns, as a power-on reset would, before releasing it. The controller itself was not changed.

Top plates pulled VCM down at start-up
--------------------------------------

The first conversions of every bench were off by several codes. The operating point found the top plates and LSB nodes near ground, because the controller's outputs are unknown until its first event and the reset switches were open. At the first reset the 6.5 pF of top plates and LSB nodes shared charge with the 8.1 pF VCM decoupling, which pulled VCM to 0.21 V, and the 2.4 Mohm divider needs about 9 us to restore it. The converter benches now start the top plates and LSB nodes at VREF/2, as the reset before a run leaves them. A real power-up needs the same 9 us before the first conversion is valid, so that time belongs in the datasheet.

Wrong comparator decisions in the converter benches
---------------------------------------------------

Inside the running converter the comparator decided against the residue by up to 2.7 mV, most often at the MSB decision, so inputs at codes 509 to 514 converted to 512 512 512 511 511 511. comp_delay, which strobes once after one opposite decision, decided 1 mV correctly. The cause was the simulation and not the circuit. The converter decks ran with a 1 ns print step at ngspice's default reltol of 1e-3, and the step control took single steps of about 1 ns across the latch's regeneration, which lasts a small fraction of that, so small decisions came out at random. With reltol=1e-4 (or a 0.1 ns step) every decision follows the residue down to 0.2 mV and the same inputs convert to 509 to 514. The converter decks now run at reltol=1e-4, which costs about half as much time again. While the cause was sought, the latch's source nodes (ap, an) were found to float apart after a decision, so an equalizer now shorts them while CLK is low.

Trim estimate at one transition
-------------------------------

In the mismatch run of dac_trim, half of the ten draws ended above 0.25 LSB after trim, although the untrimmed error of the same draws was within 0.12 LSB. The production procedure estimated the boundary error at the mid-scale transition alone, so the mismatch of the single 8 Cu capacitor at that transition was trimmed into Cd2. dac_trim now builds its tester's codes at all fifteen MSB-segment transitions, which averages that mismatch out (0.003 to 0.049 LSB after trim over the ten draws). adc_dc still uses the mid-scale transition alone, because every transition there costs 32 transistor-level conversions.

Code file CRC left the plan open
--------------------------------

A changed digit in the trim code of a code file's plan line passed every check, because the CRC-32 covered the records only. The CRC now covers the plan lines and the records, and the test of changed digits edits every digit of the file.

Converter benches past their time limit at slow_cold
----------------------------------------------------

The first whole sign-off run took 93 minutes on 8 cores and failed, because adc_dc and adc_ripple at slow_cold had not finished within 60 minutes. Every command bench starts up to four ngspice runs at once, so the machine carried about 30 simulations on 8 cores, and the tightened tolerance had made each run half as long again. The ripple sweep now reads only the MSB decision at each delay, which cuts each of its 28 runs from 1.38 us to 0.5 us of simulated time, and both benches get 100 minutes.

Comparator offset from kickback at fast_hot
-------------------------------------------

comp_delay at fast_hot decided +0.995 mV low after a low decision. A search of the threshold on the schematic found it at +2.16 mV after a low decision and +2.16 mV after a high one, and the comparator alone, driven from ideal sources, decided within 0.02 mV of zero, so the comparator carried no memory from one decision into the next. The error was an offset made by kickback. When the preamp tail turns on, the channel charge of the input pair lifts both floating top plates by about 50 mV. The P array's sampled plate at VREF and the N array's plate at VSS are held through a PMOS and an NMOS driver that are matched at typical but not at fast_hot, so the plates recover at different rates and the top-plate difference swings by about -5 mV for a few hundred picoseconds, during which the preamp integrated it. The preamp reset is now released four slow inverters (0.5 um gates) after the tail turns on, so the integration starts once the plates have settled. The threshold at fast_hot is now +0.41 mV (schematic, threshold search on the comp_delay circuit). The VDDA current at typical rose from 7.05 uA to 8.95 uA, because the pair conducts into the reset switches during the delay, and the decision at slow_cold from 4.63 ns to 5.23 ns.

MSB node coupled to the LSB bottom plates
-----------------------------------------

The first drawn DAC placed the MSB row at the centre of the LSB block, with the bridge in the LSB row above it and every bottom-plate track running down to one bus region. Extraction gave 0.5 fF from TOPP to BP4 and 0.56 fF to BP5, through the bridge's bottom plate over the tracks below it and the MSB plates' fringe into the tracks in the row gap above. Each fF there couples 0.042 of a unit straight into the MSB node, 2.7 LSB on the bit concerned, and no trim code can correct it. The MSB row now sits at the top edge of the array under the ring, with a row of dummies below it that holds the bridge. Its units route up to their own buses and every other unit routes down, so no track runs under or beside the MSB node or the bridge. Extracted TOPP now couples to BP9 to BP6 alone, at 1.32 to 1.33 fF per unit.

Dummies on the MSB node beside the end units
--------------------------------------------

The MSB node first left the row over two dummies with both plates on TOPP, and the bridge landed on two BP9 units. Their TOPP bottom plates and the bridge's landing jogs added 1 fF from TOPP to BP9 beyond the other units' share, so bit 9 was 0.5 % heavy, about 2.7 LSB at mid scale. The units at the row ends and under the bridge landings now have their top plates on TOPP and their bottom plates on VSS, which only loads the MSB node. The schematic carries them as xcpm and xcnm.

Trim bank not binary through its buses
--------------------------------------

With the trim nodes routed on tracks and 120 um buses to a switch row, extracted dac_trim at typical found the bits at 0.18, 0.41, 0.70, 1.27, 2.21, 4.07 and 8.18 Cu and a largest step of 0.69 Cu. Neighbouring trim buses coupled by 12 to 21 fF, and the tp6 bus coupled 11 fF to the BP0 bus beside it. Each trim unit now shares its bottom plate with its series unit below it, and its own switch sits under that plate, so a trim node carries nothing beyond its own unit. The bits became 0.119 to 7.69 Cu and the step 0.208 Cu.

Trim bits 4 to 2 light against bits 6 and 5
-------------------------------------------

Bits 4 to 2 then came out 2 % lighter than bits 6 and 5, so the carry from code 63 to 64 stepped 0.208 Cu, above the 0.2 Cu row. The series units of bits 6 and 5 had a row of units on the LSB node below them, and their bottom-plate stubs coupled 0.14 fF to those top plates, which adds to their trim unit. The last pair row had dummies below it instead. Part of Cd2's fixed part now sits under that row, so every series unit of bits 6 to 2 sees the same. The step at typical became 0.161 Cu.

Cd2 off centre after the trim bank moved
----------------------------------------

With 50 units of Cd2's fixed part, 41 of the old count and 9 under the last pair row, the typical search found fewer than three codes on one side of 64 and dac_trim stopped. The extracted Cp3 of 0.57 Cu called for 37 units, so 13 units at the left ends of the LSB rows became dummies, and the search now lands on code 63.

Extracted row judged on the schematic
-------------------------------------

The first run of signoff/sar_dac.toml failed its row with "sar_drv has no layout yet; met on the schematic", because dac_trim listed sar_drv as a cell of that configuration. dac_trim there lists sar_dac alone and includes the drivers' schematic itself when the cell netlist lacks them, so the row is judged on the extracted DAC.

Slow comparator stand-in passed one strobe
------------------------------------------

Once the DAC's schematic followed the drawing, the comp_delay test with a too-slow comparator stand-in counted one wrong strobe instead of two. The stand-in's 300 kohm output took 42 ns to cross half supply, and with the new top-node loads its output after the opposite decision of the negative test stood at 1.03 V one period later, just over half supply. The stand-in now has 2 Mohm, which would take 277 ns to cross, and its levels at every check stay at least 0.06 V on the wrong side.

comp_delay at fast_hot decided +0.995 mV low after a low decision. A search of the threshold on the schematic found it at +2.16 mV after a low decision and +2.16 mV after a high one, and the comparator alone, driven from ideal sources, decided within 0.02 mV of zero, so the comparator carried no memory from one decision into the next. The error was an offset made by kickback. When the preamp tail turns on, the channel charge of the input pair lifts both floating top plates by about 50 mV. The P array's sampled plate at VREF and the N array's plate at VSS are held through a PMOS and an NMOS driver that are matched at typical but not at fast_hot, so the plates recover at different rates and the top-plate difference swings by about -5 mV for a few hundred picoseconds, during which the preamp integrated it. The preamp reset is now released four slow inverters (0.5 um gates) after the tail turns on, so the integration starts once the plates have settled. With the schematic in the comp_delay circuit, the threshold found by that search is now +0.52 mV at fast_hot, +0.03 mV at typical and -0.09 mV at slow_cold, so a 0.2 mV residue is decided correctly at typical and slow_cold but not at fast_hot. The VDDA current of adc_power at typical rose from 7.05 uA to 8.95 uA, because the pair conducts into the reset switches during the delay.

Layout script placed every terminal at the device centre
--------------------------------------------------------

The first comparator layout had over 3000 Magic DRC errors, most of them vias overlapping the gate contacts. The script finds each device's drain, source and gate contacts from the generated cell's metal 1 and sorts the shapes by comparing their height with half the device width. Tcl divided the integer widths (1 and 2 um) as integers, so half the width was zero and the stripes were taken for gate contacts. The division is now in floating point.

Notches where a via met a track end
-----------------------------------

Magic and the KLayout deck reported metal 3 spacing errors between a metal 3 via pad and a trunk via pad 0.05 um apart on the same track. Both pads were 0.4 um tall on a 0.3 um track, so the metal between them formed a notch. Tracks are now 0.4 um wide, the height of the pads.

Drawn comparator decides 1 mV the wrong way
-------------------------------------------

The first extracted comparator decided +1 mV or -1 mV wrongly in comp_delay at every corner, and took about 12 ns at slow_cold where the schematic takes 4.9 ns. The channel router gives the internal nets 15 to 45 fF of wiring (tail 45 fF, dp and dn 38 fF each, the latch nodes 27 fF), against the 1 to 3 fF of the estimates. In the first routing the track of q ran beside INN with 1.5 fF between them, so each decision left about 6 mV on the floating N top plate until the next sampling, and CLK coupled 0.4 fF into INP and 0.1 fF into INN. The input tracks now run between two VDDA shields and no trunk crosses them, which brings every switching net below 0.21 fF on INP and INN. The pairs of the latch and preamp now take their tracks first, nearest the rows, with an empty track between pairs, and other trunks keep 2.5 um from theirs. A threshold search on the extracted netlist at slow_cold (the comp_delay circuit, six steps of bisection) still finds -1.81 mV after a low decision and -1.69 mV after a high one. With the wiring capacitors between dp or dn and any switching net removed from the netlist of the previous routing, the same search found -0.81 and -0.56 mV, and with only those to idle and busy removed from the present one, -1.19 and -1.06 mV, so the offset comes from the preamp outputs' coupling to the nets that move while the latch regenerates. In comp_delay the extracted comparator decides one of its four strobes wrongly at every corner, and its positive decision takes 12.6 ns at slow_cold, 7.0 ns at typical and 5.0 ns at fast_hot. In adc_power at typical it raises the VDDA current from 8.24 uA (schematic) to 28.6 uA, which puts the analog current at 30.9 uA, over the specification's 30 uA. The converter benches therefore still simulate the schematic. This failure is open.

Trim search refused large negative errors
-----------------------------------------

The production procedure refused a boundary error below about -2.5 LSB as unbounded, although the trim bank reaches about 3.7 LSB either way and a search setting sits 1 LSB further out. Eight inputs a side spaced 0.375 LSB reached only 3.2 LSB from the transition, and a negative step saturates the codes just above the transition at code T, which pulled the least-squares first guess towards zero so that the grid around it never reached the true step. The plan is now six inputs a side spaced 19/16 LSB, which reach 6.5 LSB with six distinct phases of a code, and the grid follows the best-fitting set outwards for up to three moves before it refuses. On synthetic codes the estimate is within 0.2 LSB of the true error up to 1.5 LSB and within 0.6 LSB out to 4.8 LSB, at every input phase.

Converter benches converted with VCM low and drifting
-----------------------------------------------------

A waveform run of adc_dc's fit_low deck at typical showed VCM at 0.457 V after the reset at 3 ns, 0.52 V once the first tracking pattern put plate 5 at VREF, and 0.537 V at 2.3 us, so every converter bench converted with VCM 60 to 140 mV low and moving from frame to frame. The controller's outputs start at 0 in d_cosim, which puts every P bottom plate at VREF, and the reset then pulled every plate to VSS while the top plates and LSB nodes were tied to VCM, so their charge went into the 8.1 pF decoupling, which the divider restores with a time constant of about 5 us. The controller's reset now holds the tracking pattern with the sampling gates on, the benches start every array node and VCM in that state with initial conditions, and RST_N falls at 0.2 ns, so VCM sits within 1.2 mV of VREF/2 at every sampling instant that no large input step precedes, at every corner.

Converter benches overloaded the machine
----------------------------------------

adc_dc, adc_ripple and dac_trim started two to four ngspice runs at once, although signoff counts one core for each run of a bench, and the load average reached 25 on 8 cores. The whole CI took 7.4 CPU-hours. Every bench now runs one ngspice at a time, and the converter decks run at reltol=3e-4 in place of 1e-4, which is about 30 % cheaper while every decision still follows the comparator input to well under 0.2 mV.

The first extracted comparator decided +1 mV or -1 mV wrongly in comp_delay at every corner, and took about 12 ns at slow_cold where the schematic takes 4.9 ns. The channel router gives the internal nets 15 to 45 fF of wiring (tail 45 fF, dp and dn 38 fF each, the latch nodes 27 fF), against the 1 to 3 fF of the estimates. In the first routing the track of q ran beside INN with 1.5 fF between them, so each decision left about 6 mV on the floating N top plate until the next sampling, and CLK coupled 0.4 fF into INP and 0.1 fF into INN. The input tracks now run between two VDDA shields and no trunk crosses them, which brings every switching net below 0.21 fF on INP and INN. The pairs of the latch and preamp now take their tracks first, nearest the rows, with an empty track between pairs, and other trunks keep 2.5 um from theirs. A threshold search on the extracted netlist at slow_cold (the comp_delay circuit, six steps of bisection) still finds -1.81 mV after a low decision and -1.69 mV after a high one. With the wiring capacitors between dp or dn and any switching net removed from the netlist of the previous routing, the same search found -0.81 and -0.56 mV, and with only those to idle and busy removed from the present one, -1.19 and -1.06 mV, so the offset comes from the preamp outputs' coupling to the nets that move while the latch regenerates. In comp_delay the extracted comparator decides one of its four strobes wrongly at every corner, and its positive decision takes 12.6 ns at slow_cold, 7.0 ns at typical and 5.0 ns at fast_hot. In adc_power at typical it raises the VDDA current from 8.24 uA (schematic) to 28.6 uA, which puts the analog current at 30.9 uA, over the specification's 30 uA. The converter benches therefore kept the schematic until the layout described below.

Drawn comparator decides 1 mV the wrong way: fix
------------------------------------------------

Removing groups of wiring capacitors from the extracted netlist located the fault. At slow_cold the comparator decided 1 mV correctly with only the capacitors to the supplies, or with those and the couplings inside the core (input pair, preamp outputs, latch), but not with the couplings between the core and the logic (idle, clear, CLK, lpb, lnb). These reached one side of a pair only, because their trunks ran 2.5 um from a trunk of ap, an or a latch node. The couplings among the logic nets, above all 17 fF between lpb and lnb on adjacent tracks, added about 3 ns. At fast_hot the same test showed that a difference of about 0.6 fF between the supply capacitances of lp and ln was enough to move the offset past +1 mV, where the schematic has +0.52 mV.

The layout now places the core (input pair, latch, buffers and equalizer) in its own pmos and nmos rows, the capacitors below them and the logic in a second pair of rows below the capacitors, so the logic tracks share no channel with the core. Every gate contact is on top of its device, which puts the input tracks in a channel above the core that otherwise carries only the latch nodes, CLK and idle. Devices right of the centre are mirrored. The preamp outputs, the latch nodes, their sources and the inputs take two tracks of the same symmetric span between supply shields, and the nearer track of each pair alternates from channel to channel. Other trunks keep 5 um from those of the pairs, and lpb and lnb are packed as ordinary nets. With `signoff run signoff/sar_comp.toml` the extracted comparator decides 1 mV in 9.97 ns at slow_cold, and `signoff sim signoff/soatrim.toml comp_delay --samples 0` decides all four strobes in 5.40 ns at typical and 3.83 ns at fast_hot. The wiring totals 441 fF (579 fF before) and the area is 4057 um2 (5438 um2 before). The dynamic current of that wiring at 13 MHz raises the VDDA current of adc_power at typical from 8.24 uA on the schematic to 20.5 uA, and the analog current to 22.8 uA.

Light ripple sweep at the converter's tolerance
-----------------------------------------------

The first version of the single-deck delay sweep ran at the converter's reltol=3e-4 and chose 12 ns in place of 3 ns as the fourth worst delay (0.23 mV at 12 ns and 0.20 mV at 3 ns, where the converter decks give 0.17 and 0.20 mV). Its clean case sat 23 uV away from the same deck at reltol=1e-4, and delays with no ripple edge near an event moved by up to 0.1 mV (0.12 mV at 23 ns against 0.04 mV in the converter decks). The controller's lines also reached the blocks 30 ps late. The sweep now runs at reltol=1e-4 with its line sources 30 ps earlier, and gives the converter decks' four worst delays within 4 %.

Sampling spread at slow_cold with the drawn DAC
-----------------------------------------------

The first sign-off with the drawn DAC failed the project row sample_tau_spread at slow_cold (0.59 ns against 0.5 ns). The 1 Cu plate tracked 0.8 V with a 0.68 ns time constant, because its bottom-plate bus in the drawn array carries about as much wiring as the unit itself, and its gate had been sized at half the 2 Cu gate for the unit alone. That gate is now the 2 Cu gate, and the spread at slow_cold is 0.25 ns (0.23 ns at ss with low passives).

Held trim code one off after the strobe gating
----------------------------------------------

The first adc_trim run after the comparator's strobe was gated found code 67, so the project row ``trim_code_held`` failed against the code 66 that adc_dc held, which came from the search before the gating. The typical search lands close to the line between 66 and 67: the boundary error at search code 48 read +1.01 LSB before the gating and +1.20 LSB after it, with -0.77 LSB at code 80 both times, so the removed strobe before the MSB trial was enough to move the pick by one code. For a while the converter decks ran at chgtol=1e-13, which put the pick back at 66, but that setting also let decisions stray (next entry). At the adopted chgtol=3e-14 the search finds 67 again, and adc_dc holds 67. The row stays, so a design change that moves the typical code fails until the held code follows it.

Strobe gate without a clock buffer
----------------------------------

With the and2 cell driving the comparator's clock directly, comp_delay's own tests failed: the strongarm stand-in that plays a good comparator decided strobe B of the second test the wrong way, with its preamp outputs 3.4 mV apart, and the inverted stand-in showed two wrong strobes instead of four. The same stand-in decided every strobe correctly when the and2 was followed by the clock buffer that had driven the comparator before, and failed with the and2 alone even with the gate held open, so the cause was the and2's weaker clock edge and not the gating. The drawn comparator decided every strobe correctly either way. The and2 is now followed by the kit clock buffer, in the top level and in comp_delay. A first version of the gated comp_delay also switched its enable at the falling clock edge itself, so the gate passed a runt pulse at 3 and 8 periods. Its enable now changes 2 ns after the edge, as the controller's does.

Wrong decisions at slow_cold with chgtol=1e-13
----------------------------------------------

The first clean-clone CI run with the gated strobe ran the converter decks at reltol=3e-4 and chgtol=1e-13, which had followed reltol=1e-4 within 4 uV at the decisions of a typical deck and had kept one threshold for 16 MSB decisions at each corner. Once the clock buffer followed the gate, adc_dc's held deck at slow_cold printed decision_overlap_mv = 0.745: bit 0 of one frame was cleared with the top plates 1.01 mV on the side that keeps it, and the held boundary step read +0.31 LSB. The same deck gave the codes of reltol=1e-4 exactly, with a gap of 0.08 mV between kept and cleared decisions, at reltol=3e-4 alone and with chgtol at 2e-14, 3e-14 and 5e-14. The loose charge tolerance had let the step control cross the latch's regeneration too coarsely. The decks now run at chgtol=3e-14, and the decision overlap of adc_dc is a project row (0.4 mV at every corner, and the same for adc_trim's decks at typical), so a tolerance that lets decisions stray fails the sign-off instead of only printing.

Model off by 0.2 LSB without the LSB plates' direct coupling
------------------------------------------------------------

The first model of the array put each LSB plate on the LSB node alone. At typical its boundary weight error at trim code 64 read -0.227 LSB, where the plate-step simulation of the extracted DAC gives -0.030 LSB. Every LSB plate's step was larger than the model's by a nearly fixed amount, about 0.0005 of the 1 Cu plate's step, which pointed at a capacitance that does not scale with the plate: the extracted wiring couples each LSB bottom plate to the MSB top node by 9 to 16 aF, beside the bridge path that carries only 1/64 of the plate. The model now solves both nodes with every plate's coupling to each, and agrees with the plate steps to 0.012 to 0.021 LSB at the three corners (CI run of b6527ee).

Production search refused draws with a comparator offset
--------------------------------------------------------

With a comparator offset of a few mV, the tester's inputs of the first model run no longer straddled every MSB transition, and the procedure refused the code files of some draws (2 codes below transition 576 and 10 above it). The procedure is right to refuse them. The model's tester now takes a two-point fit at the first search code and moves its inputs by the fitted offset before the search, as a tester must for a part whose offset is several LSB. A draw that the procedure still refuses keeps the mid code and is counted (``refused_draws``), so the bridge fault, which moves every transition by 31 LSB, ends as a missed SNDR and not as a crash.

Strobed offsets too slow for the model bench
--------------------------------------------

The first comparator offset function found the thresholds of eight mismatch draws and the nominal comparator by strobed ramps at three common modes. It took 548 to 678 CPU seconds at each corner, about as much as the whole CI budget leaves for the model, because one strobe costs about a third of a CPU second for each comparator. The nominal threshold is now strobed at 0.6 V alone, and its change with common mode and the spread of 32 draws come from the preamp held at its operating point, in one deck with two operating points for each common mode (under 20 CPU seconds). The held preamp gives a spread of 2.96 mV against 3.67 mV from the strobed ramps of eight draws at typical, because it leaves out the latch's own offset and the decision's memory, and a common-mode slope spread of 0.04 mV/V against about 1 mV/V, which at the model's common-mode kick of about 22 mV moves a threshold by well under 0.1 LSB either way.

Model DNL stretch missed
------------------------

The model's 90th-percentile DNL after trim is 0.81 to 0.86 LSB at the three corners, against the stretch goal of 0.5 LSB. The kit's mismatch gives one 3.2 um unit a spread of 0.15 %, so the 8 Cu plate scatters by about 0.27 LSB against the rest of the array, and the worst draws lose most of a code at the mid-scale transition. The trim sets the segment weight and cannot touch it. A start-up calibration of each MSB capacitor, which later work plans, or larger units would reduce it. The row stays listed in ``signoff/pending``.

Converter decks held at 1.8 V at every corner
---------------------------------------------

The converter decks of adc_trim, adc_dc and adc_ripple (``soatrim/converter.py``) and the ripple sweep (``soatrim/sweep.py``) set ``.param vdd=1.8 vref=1.2`` after the corner header, and the later definition won, so their slow_cold and fast_hot runs took the corner's process and temperature but 1.8 V on VDDA and VDDD (the source listing of each log shows 1.8). Every conversion figure at slow_cold and fast_hot up to commit 8d44304 was therefore made at 1.8 V. The plain decks (comp_delay, comp_noise, sample_tau) carried the same line but ran at the corner's supply in signoff's runs, as their logs show. The line is gone from every bench deck, which now take vdd and vref from the corner header alone, and the datasheet's comparator bench refuses a copy of comp_delay that sets either.

Production trim read about 0.1 LSB low on the drawn array
---------------------------------------------------------

On the extracted DAC at typical the procedure read +0.871 and -1.119 LSB at trim codes 48 and 80, where the plate steps give +0.945 and -0.948 LSB, and picked code 62, which leaves 0.131 LSB where code 64 leaves 0.030 LSB. The line fit tied the slope of the codes around each MSB transition to the LSB segment's mean code width, but the drawn 1, 2 and 4 Cu plates carry about 0.03 Cu of wiring each, so the seven codes on each side of a transition are 1.3 % wider than the mean and every estimate read 0.085 to 0.09 LSB low. The fifteen transitions' inputs also spanned only a sixth of the spacing in phase, so they gave one estimate between them and a part's offset moved it by up to 0.15 LSB. The procedure now counts the width of code T-1 on a ramp of inputs 1/8 LSB apart at every transition, with the transitions interleaved over a whole step, and keeps the line fit where a file has no ramp. dac_trim picks code 64 at typical. The search on transistors (adc_trim) keeps its twelve inputs at code 512 and the line fit, because a ramp there costs about 3.4 times the CPU, so it still finds code 67.

Ramp interleave in code order did nothing
-----------------------------------------

The first ramps offset the transitions' inputs in code order. The MSB segment's own INL grows by about 1/60 LSB a transition, which matched the offsets, so every transition's edge moved with its inputs and the estimates did not average. The transitions are now interleaved in the order 4n mod 15.

Model's ripple sweep missed the spikes
--------------------------------------

The model took the ripple from nine delays 3 ns apart and read at most 0.13 mV at typical. The ripple moves a decision only within 1 to 2 ns of one of its edges, and a sweep that resolves the spikes reads 0.47 mV at typical and 0.80 mV at slow_cold, so the production model's SNDR and DNL had been optimistic (slow_cold SNDR at the 10th percentile fell from 58.75 to 57.10 dB, still above the specification's 56 dB). The first fine sweep, 54 delays, cost 474 CPU-s a run. The model bench now sweeps 22 delays 1.25 ns apart and adds three delays 0.25 ns apart at each spike.

Calibrated DNL above 0.5 LSB with the ripple
--------------------------------------------

In the model the start-up calibration leaves a 90th-percentile DNL of 0.62 LSB at typical and 1.00 LSB at slow_cold, against 0.22 and 0.20 LSB without the ripple. The ripple's spikes move single decisions by about 0.5 and 0.85 LSB, above the 0.25 LSB a decision that the plan budgets, and no correction term reaches a shift that lands on one decision of one bit. The fix belongs in the comparator's and the front end's supply rejection, not in the model, and the row ``model_cal_dnl`` is listed as missed in ``signoff/pending``.

Controller area and flow time after the calibration was added
-------------------------------------------------------------

The first build of the calibration logic synthesised to 9306 um2 with 1040 cells and 134 flip-flops, routed in 15 min 49 s and drew 158 uW. The correction's conditional subtractions were built twice, the per-frame sum was an adder, a subtractor and a multiplexer, and the N lines had registers of their own. One 11-bit correction adder with saturation from its sign and overflow bits, one adder shared by the frames' codes and the terms, 8-bit d8 and d9, and N lines gated from the trial register brought it to 7655 um2 with 121 flip-flops and 140 uW. The flow still took 12.1 CPU-minutes, because the stock flow computes pin access twice, in global and in detailed routing, at about 3 minutes each. The detailed router now reuses global routing's pin access, which gives identical results in 8.6 to 9.1 CPU-minutes. At a core utilization of 50 detailed routing kept one metal 1 spacing violation for ten minutes, so the utilization stays at 40.

Icarus internal error in the logic bench
----------------------------------------

Icarus stopped with "vvp_fun_anyedge_aa: recv_object(...) not implemented" at a wait on a queue's size inside an automatic task. The bench now polls the queue on the clock.

Trim carries above 0.2 Cu on the drawn bank
-------------------------------------------

dac_trim took the trim step from each bit measured alone from code 0 and summed, and read 0.161 Cu at typical. Measured at the codes on both sides of each carry on the extracted DAC, C_L stepped 0.188 Cu from code 31 to 32 and 0.211 Cu from 63 to 64 at typical, above the 0.2 Cu row. Each switch row ran its gate lines out to the channel on metal 2 under the nodes of the bits to their right, so TRIM6 passed under six bit 5 nodes and TRIM5 to TRIM0 under the nodes of bits 4 to 0. In the extraction the gate lines loaded each node of bits 5 to 2 by 0.5 to 1.1 fF and each node of bit 6 by 0.22 fF, so the low bits lost a larger share of their capacitance than bit 6. The summed steps hid this, because trim nodes of neighbouring bits couple by 0.2 to 1.2 fF, and a bit measured with its neighbours open reads more than it adds once they close as well. In AC runs of the extraction at typical, taking the passing gate lines' couplings out moved the 63 to 64 step from 0.204 to 0.148 Cu, while taking the node-to-node couplings out moved it only to 0.199 Cu. Every switch row now carries five metal 2 lines across the whole bank, its passing gate lines drawn to the bank's far end and VSS dummies on the free levels, so every node has the same static lines under it. dac_trim now measures the carries at 31/32, 63/64 and 95/96 and takes the largest of them and the summed steps. The largest step is 0.166, 0.161 and 0.173 Cu at typical, slow_cold and fast_hot (31 to 32 at each corner, ``signoff sim`` of dac_trim on the extracted DAC). The dummies load every open node, so the LSB node gained about 0.15 Cu at the codes near mid scale, and adc_trim's search at code 512 now finds code 66 instead of 67, which adc_dc holds.
