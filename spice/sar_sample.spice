.subckt sar_sample VIN BP9 BP8 BP7 BP6 SB VDDA VSS

* gate drive on VDDA
* sbn loads the pmos gates (about 0.12 pF); the second stage gives the nmos gates a matched edge
xi1n sbn SB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p sbn SB VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi2n sbp sbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p sbp sbn VDDA VDDA sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* transmission gates, widths scaled with the plate so every plate tracks with one time constant
* lvt pair: at ss, -40 C and 1.595 V a regular pair has no strong-inversion path near 0.8 V
* 8 Cu plate: 2.1 kohm worst at 0.8 V, slow_cold, so tau stays near 0.4 ns with 0.2 pF
xn9 VIN sbp BP9 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp9 VIN sbn BP9 VDDA sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn8 VIN sbp BP8 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp8 VIN sbn BP8 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn7 VIN sbp BP7 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp7 VIN sbn BP7 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 Cu plate: the 2 Cu gate, because the drawn DAC's bus to this one unit adds as much wiring
* as the unit itself, and half the gate left 0.68 ns at 0.8 V, slow_cold
xn6 VIN sbp BP6 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6 VIN sbn BP6 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire-load estimates
cw_vin VIN VSS 15f
cw_sbn sbn VSS 4f
cw_sbp sbp VSS 4f
.ends sar_sample
