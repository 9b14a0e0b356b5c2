.subckt sar_drv UPN9 UPN8 UPN7 UPN6 UPN5 UPN4 UPN3 UPN2 UPN1 UPN0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VCM VDDA VSS

* p plate drivers
* pmos width follows the plate, and 12 um takes 32 cu to 63 % in 3.1 ns at slow_cold
* each nmos matches the on-resistance of its pmos at typical, the small ones through their length
xmpu9 BP9 UPN9 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpd9 BP9 DN9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu8 BP8 UPN8 VREF VREF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpd8 BP8 DN8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu7 BP7 UPN7 VREF VREF sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmpd7 BP7 DN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu6 BP6 UPN6 VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd6 BP6 DN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu5 BP5 UPN5 VREF VREF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpd5 BP5 DN5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xmpu4 BP4 UPN4 VREF VREF sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmpd4 BP4 DN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpu3 BP3 UPN3 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpd3 BP3 DN3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu2 BP2 UPN2 VREF VREF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpd2 BP2 DN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu1 BP1 UPN1 VREF VREF sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmpd1 BP1 DN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpu0 BP0 UPN0 VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0 BP0 DN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n plate dummies
* nmos on and pmos off, so each n plate sees the impedance of its p twin
xmnu9 BN9 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd9 BN9 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu8 BN8 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnd8 BN8 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu7 BN7 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmnd7 BN7 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu6 BN6 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnd6 BN6 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu5 BN5 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnd5 BN5 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xmnu4 BN4 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmnd4 BN4 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmnu3 BN3 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnd3 BN3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu2 BN2 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnd2 BN2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu1 BN1 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmnd1 BN1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnu0 BN0 VDDA VREF VREF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnd0 BN0 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* vcm divider
* 1.2 Mohm a leg, 0.5 uA from vref, which leaves the drivers 3.5 uA of the 4 uA budget
xrd0_1 VREF vd0_1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd0_2 vd0_1 vd0_2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd0_3 vd0_2 vd0_3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd0_4 vd0_3 vd0_4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd0_5 vd0_4 vd0_5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd0_6 vd0_5 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd1_1 VCM vd1_1 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd1_2 vd1_1 vd1_2 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd1_3 vd1_2 vd1_3 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd1_4 vd1_3 vd1_4 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd1_5 vd1_4 vd1_5 VSS sky130_fd_pr__res_high_po w=0.35 l=200
xrd1_6 vd1_5 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* vcm decoupling
* 8.1 pF, ten times the sampled top-plate capacitance of both arrays
xcd VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=10

* wire-load estimates
cw_vcm VCM VSS 20f
.ends sar_drv
