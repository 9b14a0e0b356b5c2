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

Converter benches converted with VCM low and drifting
-----------------------------------------------------

A waveform run of adc_dc's fit_low deck at typical showed VCM at 0.457 V after the reset at 3 ns, 0.52 V once the first tracking pattern put plate 5 at VREF, and 0.537 V at 2.3 us, so every converter bench converted with VCM 60 to 140 mV low and moving from frame to frame. The controller's outputs start at 0 in d_cosim, which puts every P bottom plate at VREF, and the reset then pulled every plate to VSS while the top plates and LSB nodes were tied to VCM, so their charge went into the 8.1 pF decoupling, which the divider restores with a time constant of about 5 us. The controller's reset now holds the tracking pattern with the sampling gates on, the benches start every array node and VCM in that state with initial conditions, and RST_N falls at 0.2 ns, so VCM sits within 1.2 mV of VREF/2 at every sampling instant that no large input step precedes, at every corner.

Converter benches overloaded the machine
----------------------------------------

adc_dc, adc_ripple and dac_trim started two to four ngspice runs at once, although signoff counts one core for each run of a bench, and the load average reached 25 on 8 cores. The whole CI took 7.4 CPU-hours. Every bench now runs one ngspice at a time, and the converter decks run at reltol=3e-4 in place of 1e-4, which is about 30 % cheaper while every decision still follows the comparator input to well under 0.2 mV.

Light ripple sweep at the converter's tolerance
-----------------------------------------------

The first version of the single-deck delay sweep ran at the converter's reltol=3e-4 and chose 12 ns in place of 3 ns as the fourth worst delay (0.23 mV at 12 ns and 0.20 mV at 3 ns, where the converter decks give 0.17 and 0.20 mV). Its clean case sat 23 uV away from the same deck at reltol=1e-4, and delays with no ripple edge near an event moved by up to 0.1 mV (0.12 mV at 23 ns against 0.04 mV in the converter decks). The controller's lines also reached the blocks 30 ps late. The sweep now runs at reltol=1e-4 with its line sources 30 ps earlier, and gives the converter decks' four worst delays within 4 %.
