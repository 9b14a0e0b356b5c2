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

comp_delay at fast_hot decided +0.995 mV low after a low decision. A search of the threshold on the schematic found it at +2.16 mV after a low decision and +2.16 mV after a high one, and the comparator alone, driven from ideal sources, decided within 0.02 mV of zero, so the comparator carried no memory from one decision into the next. The error was an offset made by kickback. When the preamp tail turns on, the channel charge of the input pair lifts both floating top plates by about 50 mV. The P array's sampled plate at VREF and the N array's plate at VSS are held through a PMOS and an NMOS driver that are matched at typical but not at fast_hot, so the plates recover at different rates and the top-plate difference swings by about -5 mV for a few hundred picoseconds, during which the preamp integrated it. The preamp reset is now released four slow inverters (0.5 um gates) after the tail turns on, so the integration starts once the plates have settled. With the schematic in the comp_delay circuit, the threshold found by that search is now +0.52 mV at fast_hot, +0.03 mV at typical and -0.09 mV at slow_cold, so a 0.2 mV residue is decided correctly at typical and slow_cold but not at fast_hot. The VDDA current of adc_power at typical rose from 7.05 uA to 8.95 uA, because the pair conducts into the reset switches during the delay.

Layout script placed every terminal at the device centre
--------------------------------------------------------

The first comparator layout had over 3000 Magic DRC errors, most of them vias overlapping the gate contacts. The script finds each device's drain, source and gate contacts from the generated cell's metal 1 and sorts the shapes by comparing their height with half the device width. Tcl divided the integer widths (1 and 2 um) as integers, so half the width was zero and the stripes were taken for gate contacts. The division is now in floating point.

Notches where a via met a track end
-----------------------------------

Magic and the KLayout deck reported metal 3 spacing errors between a metal 3 via pad and a trunk via pad 0.05 um apart on the same track. Both pads were 0.4 um tall on a 0.3 um track, so the metal between them formed a notch. Tracks are now 0.4 um wide, the height of the pads.

Drawn comparator decides 1 mV the wrong way
-------------------------------------------

The first extracted comparator decided +1 mV or -1 mV wrongly in comp_delay at every corner, and took about 12 ns at slow_cold where the schematic takes 4.9 ns. The channel router gives the internal nets 15 to 45 fF of wiring (tail 45 fF, dp and dn 38 fF each, the latch nodes 27 fF), against the 1 to 3 fF of the estimates. In the first routing the track of q ran beside INN with 1.5 fF between them, so each decision left about 6 mV on the floating N top plate until the next sampling, and CLK coupled 0.4 fF into INP and 0.1 fF into INN. The input tracks now run between two VDDA shields and no trunk crosses them, which brings every switching net below 0.21 fF on INP and INN. The pairs of the latch and preamp now take their tracks first, nearest the rows, with an empty track between pairs, and other trunks keep 2.5 um from theirs. A threshold search on the extracted netlist at slow_cold (the comp_delay circuit, six steps of bisection) still finds -1.81 mV after a low decision and -1.69 mV after a high one. With the wiring capacitors between dp or dn and any switching net removed from the netlist of the previous routing, the same search found -0.81 and -0.56 mV, and with only those to idle and busy removed from the present one, -1.19 and -1.06 mV, so the offset comes from the preamp outputs' coupling to the nets that move while the latch regenerates. In comp_delay the extracted comparator decides one of its four strobes wrongly at every corner, and its positive decision takes 12.6 ns at slow_cold, 7.0 ns at typical and 5.0 ns at fast_hot. In adc_power at typical it raises the VDDA current from 8.24 uA (schematic) to 28.6 uA, which puts the analog current at 30.9 uA, over the specification's 30 uA. The converter benches therefore kept the schematic until the layout described below.

Drawn comparator decides 1 mV the wrong way: fix
------------------------------------------------

Removing groups of wiring capacitors from the extracted netlist located the fault. At slow_cold the comparator decided 1 mV correctly with only the capacitors to the supplies, or with those and the couplings inside the core (input pair, preamp outputs, latch), but not with the couplings between the core and the logic (idle, clear, CLK, lpb, lnb). These reached one side of a pair only, because their trunks ran 2.5 um from a trunk of ap, an or a latch node. The couplings among the logic nets, above all 17 fF between lpb and lnb on adjacent tracks, added about 3 ns. At fast_hot the same test showed that a difference of about 0.6 fF between the supply capacitances of lp and ln was enough to move the offset past +1 mV, where the schematic has +0.52 mV.

The layout now places the core (input pair, latch, buffers and equalizer) in its own pmos and nmos rows, the capacitors below them and the logic in a second pair of rows below the capacitors, so the logic tracks share no channel with the core. Every gate contact is on top of its device, which puts the input tracks in a channel above the core that otherwise carries only the latch nodes, CLK and idle. Devices right of the centre are mirrored. The preamp outputs, the latch nodes, their sources and the inputs take two tracks of the same symmetric span between supply shields, and the nearer track of each pair alternates from channel to channel. Other trunks keep 5 um from those of the pairs, and lpb and lnb are packed as ordinary nets. With `signoff run signoff/sar_comp.toml` the extracted comparator decides 1 mV in 9.97 ns at slow_cold, and `signoff sim signoff/soatrim.toml comp_delay --samples 0` decides all four strobes in 5.40 ns at typical and 3.83 ns at fast_hot. The wiring totals 441 fF (579 fF before) and the area is 4057 um2 (5438 um2 before). The dynamic current of that wiring at 13 MHz raises the VDDA current of adc_power at typical from 8.24 uA on the schematic to 20.5 uA, and the analog current to 22.8 uA.
