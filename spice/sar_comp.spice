.subckt sar_comp INP INN CLK OUT VDDA VSS

* preamp control
* idle is high while CLK is low and again once the latch has decided, so the preamp stops and is
* cleared early. This halves its charge and leaves the preamp still at the falling edge, when the
* top plates are sampled. idle rises three gate delays after a latch node crosses its buffer
* threshold, which lets the latch finish before the preamp outputs fall.
xm1 idle CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 idle busy VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 idle CLK n1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 n1 busy VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 n2 lpb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 busy lnb n2 VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 busy lpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm8 busy lnb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* preamp tail, 2/0.15 sets the pair current for 6 ns at slow_cold
xm9 tail idle VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* low threshold because a regular pmos needs about 1.14 V of gate drive at ss and -40 C, more
* than the 1.02 V that a 0.6 V input leaves at 1.62 V
* four 12/0.4 units a side for an offset sigma near 3.5 mV
xm10 dp INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm11 dp INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm12 dp INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm13 dp INP tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm14 dn INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm15 dn INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm16 dn INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm17 dn INN tail VDDA sky130_fd_pr__pfet_01v8_lvt w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* integration capacitors, about 170 fF each for the noise target at fast_hot
xc1 dp VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xc2 dn VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* preamp reset, 2/0.15 clears the integration capacitor in well under 1 ns
xm18 dp clear VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm19 dn clear VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset release delay
* the tail's turn-on kicks both top plates up by about 50 mV, and the plate drivers of the two
* arrays absorb it at different rates, so for a few hundred ps the kick is partly differential
* (2 mV of offset at fast_hot). The reset is released four inverters after the tail starts, so
* the preamp integrates only once the plates have settled. Three 0.5 um stages set the delay and
* the last one drives the reset gates and their wire.
xm47 release1 idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm48 release1 idle VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm49 release2 release1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm50 release2 release1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm51 release3 release2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm52 release3 release2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm53 clear release3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm54 clear release3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch inputs, 0.3 um long so their offset over the preamp gain stays near 1 mV
xm20 ap dp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm21 an dn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative pair, small to keep the latch nodes light
xm22 lp ln ap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm23 ln lp an VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm24 lp ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm25 ln lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch source equalizer, minimum size
* ap and an float while the latch is reset and a decision leaves them apart, so they are shorted
* while CLK is low. A precharge to VDDA was avoided because their later fall couples into the
* opposite latch node and seeds the latch the wrong way.
xm46 ap CLK an VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch reset, minimum size
xm26 lp CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm27 ln CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch buffers
* the sr latch loads its inputs differently in each state, which gave a systematic offset of
* more than 1 mV when it hung on the latch nodes directly; the buffers present one fixed load
xm28 lpb lp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm29 lpb lp VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm30 lnb ln VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xm31 lnb ln VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm32 reset_n lpb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm33 reset_n lpb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm34 set_n lnb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm35 set_n lnb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch, minimum size
xm36 q set_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm37 q qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm38 q set_n n3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm39 n3 qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm40 qb reset_n VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm41 qb q VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm42 qb reset_n n4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm43 n4 q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, 1 and 2 um for a kit cell input and its wire
xm44 OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm45 OUT qb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
