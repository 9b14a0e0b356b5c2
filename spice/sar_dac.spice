.subckt sar_dac BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TOPP TOPN VCM TS
+ TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDA VSS

* p msb segment
* cu is a 3.2 um square of 22.4 fF at typical, one instance per unit for mismatch
xcp9_1 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_2 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_3 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_4 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_5 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_6 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_7 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp9_8 TOPP BP9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp8_1 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp8_2 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp8_3 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp8_4 TOPP BP8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp7_1 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp7_2 TOPP BP7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp6_1 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* p bridge
* bottom plates face the msb node, where their substrate parasitic only scales the gain and stays out of cp3
xcpa_1 lsbp TOPP sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpa_2 lsbp TOPP sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* p lsb segment
xcp5_1 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_2 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_3 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_4 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_5 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_6 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_7 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_8 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_9 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_10 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_11 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_12 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_13 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_14 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_15 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_16 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_17 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_18 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_19 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_20 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_21 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_22 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_23 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_24 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_25 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_26 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_27 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_28 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_29 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_30 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_31 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp5_32 lsbp BP5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_1 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_2 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_3 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_4 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_5 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_6 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_7 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_8 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_9 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_10 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_11 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_12 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_13 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_14 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_15 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp4_16 lsbp BP4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_1 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_2 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_3 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_4 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_5 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_6 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_7 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp3_8 lsbp BP3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp2_1 lsbp BP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp2_2 lsbp BP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp2_3 lsbp BP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp2_4 lsbp BP2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp1_1 lsbp BP1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp1_2 lsbp BP1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcp0_1 lsbp BP0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* p cd2 fixed part
* 37 cu puts the best code at typical on mid code with the estimated cp3 of 0.7 cu
xcpd_1 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_2 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_3 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_4 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_5 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_6 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_7 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_8 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_9 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_10 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_11 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_12 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_13 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_14 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_15 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_16 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_17 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_18 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_19 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_20 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_21 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_22 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_23 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_24 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_25 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_26 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_27 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_28 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_29 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_30 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_31 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_32 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_33 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_34 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_35 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_36 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcpd_37 lsbp VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* p cd2 trim bank
* each unit is a cu from the lsb node over a stack of series cu that its own switch shorts, so a unit
* adds cu/2 (bits 6 to 2), cu/4 (bit 1) or cu/8 (bit 0) as a ratio of whole mim units at every corner
* an open unit's drain floats near ground and follows the lsb node at half its swing, so it dips
* about 0.15 V below ground at most, too little for its junction to conduct
* bit 6
xctp6_1 lsbp tp6_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_1 tp6_1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_1 tp6_1 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_2 lsbp tp6_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_2 tp6_2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_2 tp6_2 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_3 lsbp tp6_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_3 tp6_3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_3 tp6_3 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_4 lsbp tp6_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_4 tp6_4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_4 tp6_4 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_5 lsbp tp6_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_5 tp6_5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_5 tp6_5 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_6 lsbp tp6_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_6 tp6_6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_6 tp6_6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_7 lsbp tp6_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_7 tp6_7 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_7 tp6_7 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_8 lsbp tp6_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_8 tp6_8 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_8 tp6_8 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_9 lsbp tp6_9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_9 tp6_9 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_9 tp6_9 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_10 lsbp tp6_10 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_10 tp6_10 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_10 tp6_10 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_11 lsbp tp6_11 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_11 tp6_11 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_11 tp6_11 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_12 lsbp tp6_12 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_12 tp6_12 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_12 tp6_12 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_13 lsbp tp6_13 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_13 tp6_13 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_13 tp6_13 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_14 lsbp tp6_14 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_14 tp6_14 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_14 tp6_14 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_15 lsbp tp6_15 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_15 tp6_15 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_15 tp6_15 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_16 lsbp tp6_16 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_16 tp6_16 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_16 tp6_16 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
xctp5_1 lsbp tp5_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_1 tp5_1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_1 tp5_1 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_2 lsbp tp5_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_2 tp5_2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_2 tp5_2 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_3 lsbp tp5_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_3 tp5_3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_3 tp5_3 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_4 lsbp tp5_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_4 tp5_4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_4 tp5_4 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_5 lsbp tp5_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_5 tp5_5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_5 tp5_5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_6 lsbp tp5_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_6 tp5_6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_6 tp5_6 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_7 lsbp tp5_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_7 tp5_7 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_7 tp5_7 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_8 lsbp tp5_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_8 tp5_8 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_8 tp5_8 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
xctp4_1 lsbp tp4_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_1 tp4_1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_1 tp4_1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp4_2 lsbp tp4_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_2 tp4_2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_2 tp4_2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp4_3 lsbp tp4_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_3 tp4_3 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_3 tp4_3 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp4_4 lsbp tp4_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_4 tp4_4 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_4 tp4_4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
xctp3_1 lsbp tp3_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp3_1 tp3_1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp3_1 tp3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp3_2 lsbp tp3_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp3_2 tp3_2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp3_2 tp3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
xctp2 lsbp tp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp2 tp2 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp2 tp2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
xctp1 lsbp tp1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp1_1 tp1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp1_2 tp1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp1_3 tp1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp1 tp1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0
xctp0 lsbp tp0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_1 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_2 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_3 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_4 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_5 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_6 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0_7 tp0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp0 tp0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* p reset switches
* 1.4 kohm at slow_cold on the top plate and 5.8 kohm on the lsb node, which settles in 9 time constants of reset
xmrp TOPP TS VCM VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmlp lsbp TS VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* n replica
* copies share one mismatch draw, which is harmless because the n plates never switch
xcn9 TOPN BN9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8
xcn8 TOPN BN8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4
xcn7 TOPN BN7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
xcn6 TOPN BN6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcna lsbn TOPN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
xcn5 lsbn BN5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=32
xcn4 lsbn BN4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16
xcn3 lsbn BN3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8
xcn2 lsbn BN2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4
xcn1 lsbn BN1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
xcn0 lsbn BN0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcnd lsbn VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=37

* n trim bank held at mid code
xctn6 lsbn tn6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16
xcsn6 tn6 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16
xmtn6 tn6 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
xctnl lsbn tnl sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=15
xcsnl tnl VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=15
xmtnl tnl VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
xctn1 lsbn tn1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn1 tn1 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=3
xmtn1 tn1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn0 lsbn tn0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn0 tn0 VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=7
xmtn0 tn0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n reset switches
xmrn TOPN TS VCM VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmln lsbn TS VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire-load estimates
* the lsb node runs on metal 4 over the lsb segment, cd2 and the bank, and its 14 fF with the reset
* switch junction make the 0.7 cu of cp3 that the fixed part allows for, inside the 1 cu budget
cw_topp TOPP VSS 8f
cw_lsbp lsbp VSS 14f
cw_bp9 BP9 VSS 4f
cw_bp8 BP8 VSS 3f
cw_bp7 BP7 VSS 2.5f
cw_bp6 BP6 VSS 2f
cw_bp5 BP5 VSS 10f
cw_bp4 BP4 VSS 6f
cw_bp3 BP3 VSS 4f
cw_bp2 BP2 VSS 3f
cw_bp1 BP1 VSS 2.5f
cw_bp0 BP0 VSS 2f
cw_topn TOPN VSS 8f
cw_lsbn lsbn VSS 14f
cw_bn9 BN9 VSS 4f
cw_bn8 BN8 VSS 3f
cw_bn7 BN7 VSS 2.5f
cw_bn6 BN6 VSS 2f
cw_bn5 BN5 VSS 10f
cw_bn4 BN4 VSS 6f
cw_bn3 BN3 VSS 4f
cw_bn2 BN2 VSS 3f
cw_bn1 BN1 VSS 2.5f
cw_bn0 BN0 VSS 2f
cw_tp6_1 tp6_1 VSS 1f
cw_tp6_2 tp6_2 VSS 1f
cw_tp6_3 tp6_3 VSS 1f
cw_tp6_4 tp6_4 VSS 1f
cw_tp6_5 tp6_5 VSS 1f
cw_tp6_6 tp6_6 VSS 1f
cw_tp6_7 tp6_7 VSS 1f
cw_tp6_8 tp6_8 VSS 1f
cw_tp6_9 tp6_9 VSS 1f
cw_tp6_10 tp6_10 VSS 1f
cw_tp6_11 tp6_11 VSS 1f
cw_tp6_12 tp6_12 VSS 1f
cw_tp6_13 tp6_13 VSS 1f
cw_tp6_14 tp6_14 VSS 1f
cw_tp6_15 tp6_15 VSS 1f
cw_tp6_16 tp6_16 VSS 1f
cw_tp5_1 tp5_1 VSS 1f
cw_tp5_2 tp5_2 VSS 1f
cw_tp5_3 tp5_3 VSS 1f
cw_tp5_4 tp5_4 VSS 1f
cw_tp5_5 tp5_5 VSS 1f
cw_tp5_6 tp5_6 VSS 1f
cw_tp5_7 tp5_7 VSS 1f
cw_tp5_8 tp5_8 VSS 1f
cw_tp4_1 tp4_1 VSS 1f
cw_tp4_2 tp4_2 VSS 1f
cw_tp4_3 tp4_3 VSS 1f
cw_tp4_4 tp4_4 VSS 1f
cw_tp3_1 tp3_1 VSS 1f
cw_tp3_2 tp3_2 VSS 1f
cw_tp2 tp2 VSS 1f
cw_tp1 tp1 VSS 1f
cw_tp0 tp0 VSS 1f
cw_tn6 tn6 VSS 16f
cw_tnl tnl VSS 15f
cw_tn1 tn1 VSS 1f
cw_tn0 tn0 VSS 1f
.ends sar_dac
