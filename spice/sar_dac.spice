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

* p msb row end units
* the msb node runs out over one and the bridge lands on two; bottom plates on VSS keep every msb unit alike
xcpm TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=3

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
* 37 cu put the best code at typical on 63 with the extracted cp3 of 0.61 cu (dac_trim, extracted, typical)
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
* the series units have their bottom plates on the unit's node, so the node is one piece of metal 3
* shared with nothing else, and the unit's own switch sits under it
* an open unit's node floats near ground and follows the lsb node at half its swing, so it dips
* about 0.15 V below ground at most, too little for its junction to conduct
* the gate lines that pass under other bits' nodes load them, so every switch row runs the same five
* static met2 lines under every node (gate lines and vss dummies) and each bit loses the same share
* bit 6
xctp6_1 lsbp tp6_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_1 VSS tp6_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_1 tp6_1 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_2 lsbp tp6_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_2 VSS tp6_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_2 tp6_2 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_3 lsbp tp6_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_3 VSS tp6_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_3 tp6_3 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_4 lsbp tp6_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_4 VSS tp6_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_4 tp6_4 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_5 lsbp tp6_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_5 VSS tp6_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_5 tp6_5 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_6 lsbp tp6_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_6 VSS tp6_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_6 tp6_6 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_7 lsbp tp6_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_7 VSS tp6_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_7 tp6_7 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_8 lsbp tp6_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_8 VSS tp6_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_8 tp6_8 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_9 lsbp tp6_9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_9 VSS tp6_9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_9 tp6_9 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_10 lsbp tp6_10 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_10 VSS tp6_10 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_10 tp6_10 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_11 lsbp tp6_11 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_11 VSS tp6_11 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_11 tp6_11 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_12 lsbp tp6_12 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_12 VSS tp6_12 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_12 tp6_12 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_13 lsbp tp6_13 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_13 VSS tp6_13 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_13 tp6_13 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_14 lsbp tp6_14 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_14 VSS tp6_14 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_14 tp6_14 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_15 lsbp tp6_15 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_15 VSS tp6_15 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_15 tp6_15 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp6_16 lsbp tp6_16 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp6_16 VSS tp6_16 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp6_16 tp6_16 TRIM6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
xctp5_1 lsbp tp5_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_1 VSS tp5_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_1 tp5_1 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_2 lsbp tp5_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_2 VSS tp5_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_2 tp5_2 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_3 lsbp tp5_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_3 VSS tp5_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_3 tp5_3 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_4 lsbp tp5_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_4 VSS tp5_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_4 tp5_4 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_5 lsbp tp5_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_5 VSS tp5_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_5 tp5_5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_6 lsbp tp5_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_6 VSS tp5_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_6 tp5_6 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_7 lsbp tp5_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_7 VSS tp5_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_7 tp5_7 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp5_8 lsbp tp5_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp5_8 VSS tp5_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp5_8 tp5_8 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
xctp4_1 lsbp tp4_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_1 VSS tp4_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_1 tp4_1 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp4_2 lsbp tp4_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_2 VSS tp4_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_2 tp4_2 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp4_3 lsbp tp4_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_3 VSS tp4_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_3 tp4_3 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp4_4 lsbp tp4_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp4_4 VSS tp4_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp4_4 tp4_4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
xctp3_1 lsbp tp3_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp3_1 VSS tp3_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp3_1 tp3_1 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctp3_2 lsbp tp3_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp3_2 VSS tp3_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp3_2 tp3_2 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
xctp2 lsbp tp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp2 VSS tp2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtp2 tp2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
xctp1 lsbp tp1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp1 VSS tp1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=3
xmtp1 tp1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0
xctp0 lsbp tp0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsp0 VSS tp0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=7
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
xcnm TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=3
xcna lsbn TOPN sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
xcn5 lsbn BN5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=32
xcn4 lsbn BN4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=16
xcn3 lsbn BN3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=8
xcn2 lsbn BN2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=4
xcn1 lsbn BN1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=2
xcn0 lsbn BN0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcnd lsbn VSS sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=37

* n trim bank held at mid code, drawn as the p bank
* bit 6
xctn6_1 lsbn tn6_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_1 VSS tn6_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_1 tn6_1 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_2 lsbn tn6_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_2 VSS tn6_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_2 tn6_2 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_3 lsbn tn6_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_3 VSS tn6_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_3 tn6_3 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_4 lsbn tn6_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_4 VSS tn6_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_4 tn6_4 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_5 lsbn tn6_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_5 VSS tn6_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_5 tn6_5 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_6 lsbn tn6_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_6 VSS tn6_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_6 tn6_6 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_7 lsbn tn6_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_7 VSS tn6_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_7 tn6_7 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_8 lsbn tn6_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_8 VSS tn6_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_8 tn6_8 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_9 lsbn tn6_9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_9 VSS tn6_9 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_9 tn6_9 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_10 lsbn tn6_10 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_10 VSS tn6_10 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_10 tn6_10 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_11 lsbn tn6_11 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_11 VSS tn6_11 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_11 tn6_11 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_12 lsbn tn6_12 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_12 VSS tn6_12 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_12 tn6_12 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_13 lsbn tn6_13 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_13 VSS tn6_13 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_13 tn6_13 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_14 lsbn tn6_14 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_14 VSS tn6_14 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_14 tn6_14 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_15 lsbn tn6_15 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_15 VSS tn6_15 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_15 tn6_15 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn6_16 lsbn tn6_16 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn6_16 VSS tn6_16 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn6_16 tn6_16 VDDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
xctn5_1 lsbn tn5_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_1 VSS tn5_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_1 tn5_1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_2 lsbn tn5_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_2 VSS tn5_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_2 tn5_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_3 lsbn tn5_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_3 VSS tn5_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_3 tn5_3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_4 lsbn tn5_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_4 VSS tn5_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_4 tn5_4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_5 lsbn tn5_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_5 VSS tn5_5 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_5 tn5_5 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_6 lsbn tn5_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_6 VSS tn5_6 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_6 tn5_6 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_7 lsbn tn5_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_7 VSS tn5_7 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_7 tn5_7 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn5_8 lsbn tn5_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn5_8 VSS tn5_8 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn5_8 tn5_8 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
xctn4_1 lsbn tn4_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn4_1 VSS tn4_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn4_1 tn4_1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn4_2 lsbn tn4_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn4_2 VSS tn4_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn4_2 tn4_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn4_3 lsbn tn4_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn4_3 VSS tn4_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn4_3 tn4_3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn4_4 lsbn tn4_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn4_4 VSS tn4_4 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn4_4 tn4_4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
xctn3_1 lsbn tn3_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn3_1 VSS tn3_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn3_1 tn3_1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xctn3_2 lsbn tn3_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn3_2 VSS tn3_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn3_2 tn3_2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
xctn2 lsbn tn2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn2 VSS tn2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xmtn2 tn2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
xctn1 lsbn tn1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn1 VSS tn1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=3
xmtn1 tn1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 0
xctn0 lsbn tn0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcsn0 VSS tn0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 m=7
xmtn0 tn0 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* n reset switches
xmrn TOPN TS VCM VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmln lsbn TS VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sar_dac
