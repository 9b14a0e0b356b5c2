comp_delay: sar_comp decision time for 1 mV between the DAC top plates

.param tc=76.923n
.param vinpos={vref/2-1.4m} vinneg={vref/2+1.4m}

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sar_sample.spice
.include ../spice/sar_drv.spice
.include ../spice/sar_dac.spice
.include ../spice/sar_comp.spice

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 10

* input, one level for each test
vin vin_src 0 pwl(0 {vinpos} {4*tc} {vinpos} {4*tc+1n} {vinneg})
rin vin_src vin 50

* clock through the kit clock buffer and strobe gate of the top level, rising at (k-0.5)*tc
* cen passes strobes A and B of each test only, so strobe A follows three idle periods as the MSB
* decision of a frame does. It changes 2 ns after a falling edge, as the controller's does, so the
* gate passes whole clock pulses only.
vclk clk_src 0 pulse(0 {vdd} {0.5*tc-0.25n} 0.5n 0.5n {0.5*tc-0.5n} {tc})
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vddd vddd clkb sky130_fd_sc_hd__clkbuf_2
vcen cen_src 0 pwl(0 0 {3*tc+2n} 0 {3*tc+2.5n} {vdd} {5*tc+2n} {vdd} {5*tc+2.5n} 0 {8*tc+2n} 0 {8*tc+2.5n} {vdd})
rcen cen_src cen 50
xcgate clkb cen 0 0 vddd vddd clkg sky130_fd_sc_hd__and2_1
xcbuf clkg 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2

* controller outputs, edges at the falling clock
* test 1 (0 to 5 tc): sample, trial 448 for strobe A at 3.5 tc, trial 512 for strobe B at 4.5 tc
* test 2 (5 to 10 tc): sample, trial 576 for strobe A at 8.5 tc, trial 512 for strobe B at 9.5 tc
vts ts_src 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc+0.5n} 0 {5*tc} 0 {5*tc+0.5n} {vdd} {7*tc} {vdd} {7*tc+0.5n} 0)
vsb sb_src 0 pwl(0 {vdd} {2.5*tc} {vdd} {2.5*tc+0.5n} 0 {5.5*tc} 0 {5.5*tc+0.5n} {vdd} {7.5*tc} {vdd} {7.5*tc+0.5n} 0)
vupn9 upn9_src 0 pwl(0 {vdd} {4*tc} {vdd} {4*tc+0.5n} 0 {5*tc} 0 {5*tc+0.5n} {vdd} {8*tc} {vdd} {8*tc+0.5n} 0)
vdn9 dn9_src 0 pwl(0 0 {3*tc} 0 {3*tc+0.5n} {vdd} {4*tc} {vdd} {4*tc+0.5n} 0)
vupn87 upn87_src 0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+0.5n} 0 {4*tc} 0 {4*tc+0.5n} {vdd})
vdn87 dn87_src 0 pwl(0 0 {4*tc} 0 {4*tc+0.5n} {vdd} {5*tc} {vdd} {5*tc+0.5n} 0 {8*tc} 0 {8*tc+0.5n} {vdd})
vupn6 upn6_src 0 pwl(0 {vdd} {3*tc} {vdd} {3*tc+0.5n} 0 {4*tc} 0 {4*tc+0.5n} {vdd} {8*tc} {vdd} {8*tc+0.5n} 0 {9*tc} 0 {9*tc+0.5n} {vdd})
vdn6 dn6_src 0 pwl(0 0 {4*tc} 0 {4*tc+0.5n} {vdd} {5*tc} {vdd} {5*tc+0.5n} 0 {9*tc} 0 {9*tc+0.5n} {vdd})
vupn5 upn5_src 0 pwl(0 0 {3*tc} 0 {3*tc+0.5n} {vdd} {5*tc} {vdd} {5*tc+0.5n} 0 {8*tc} 0 {8*tc+0.5n} {vdd})
rts ts_src ts_in 50
rsb sb_src sb_in 50
rupn9 upn9_src upn9_in 50
rdn9 dn9_src dn9_in 50
rupn87 upn87_src upn87_in 50
rdn87 dn87_src dn87_in 50
rupn6 upn6_src upn6_in 50
rdn6 dn6_src dn6_in 50
rupn5 upn5_src upn5_in 50
xbts ts_in 0 0 vddd vddd ts sky130_fd_sc_hd__buf_2
xbsb sb_in 0 0 vddd vddd sb sky130_fd_sc_hd__buf_2
xbupn9 upn9_in 0 0 vddd vddd upn9 sky130_fd_sc_hd__buf_2
xbdn9 dn9_in 0 0 vddd vddd dn9 sky130_fd_sc_hd__buf_2
xbupn8 upn87_in 0 0 vddd vddd upn8 sky130_fd_sc_hd__buf_2
xbdn8 dn87_in 0 0 vddd vddd dn8 sky130_fd_sc_hd__buf_2
xbupn7 upn87_in 0 0 vddd vddd upn7 sky130_fd_sc_hd__buf_2
xbdn7 dn87_in 0 0 vddd vddd dn7 sky130_fd_sc_hd__buf_2
xbupn6 upn6_in 0 0 vddd vddd upn6 sky130_fd_sc_hd__buf_2
xbdn6 dn6_in 0 0 vddd vddd dn6 sky130_fd_sc_hd__buf_2
xbupn5 upn5_in 0 0 vddd vddd upn5 sky130_fd_sc_hd__buf_2
xbdn5 upn5_in 0 0 vddd vddd dn5 sky130_fd_sc_hd__buf_2

* converter blocks, lower LSB plates at VSS and the trim at mid code
xsample vin bp9 bp8 bp7 bp6 sb vdda 0 sar_sample
xdrv upn9 upn8 upn7 upn6 upn5 vddd vddd vddd vddd vddd
+ dn9 dn8 dn7 dn6 dn5 vddd vddd vddd vddd vddd
+ bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ vref vcm vdda 0 sar_drv
xdac bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+ topp topn vcm ts vddd 0 0 0 0 0 0 vdda 0 sar_dac
xcomp topp topn clk out vdda 0 sar_comp
xload out 0 0 vddd vddd dout sky130_fd_sc_hd__buf_2

* wire-load estimates, as in the top level
cw_clkb clkb 0 10f
cw_cen cen 0 10f
cw_clkg clkg 0 2f
cw_clk clk 0 20f
cw_out out 0 5f
cw_ts ts 0 30f
cw_sb sb 0 10f
cw_upn9 upn9 0 10f
cw_upn8 upn8 0 10f
cw_upn7 upn7 0 10f
cw_upn6 upn6 0 10f
cw_upn5 upn5 0 10f
cw_dn9 dn9 0 10f
cw_dn8 dn8 0 10f
cw_dn7 dn7 0 10f
cw_dn6 dn6 0 10f
cw_dn5 dn5 0 10f

.control
set num_threads=1
save v(topp) v(topn) v(clk) v(out) v(vdda) v(vin_src)

* the top-plate difference is linear in the input, so two runs give its offset and slope
* and a third run places exactly the wanted difference before each measured strobe
* aim half a percent under 1 mV, and hold the result to 0.99 to 1 mV below
let target = 0.995e-3
let period = 76.923e-9
let tpos = 4.5*period - 0.25e-9
let tneg = 9.5*period - 0.25e-9
let step = 2e-3
let tsample_pos = 2*period
let tsample_neg = 7*period

tran 0.1n 768n
let dtop = v(topp) - v(topn)
let inpos = 1e9
let inneg = 1e9
let vp = 1e9
let vn = 1e9
meas tran inpos find dtop at=$&tpos
meas tran inneg find dtop at=$&tneg
meas tran vp find v(vin_src) at=$&tsample_pos
meas tran vn find v(vin_src) at=$&tsample_neg
if inpos gt 1 or inneg gt 1 or vp gt 1e8 or vn gt 1e8
  echo "comp_delay error: first run gave no top-plate difference"
  quit 1
end
set first_pos = "$&inpos"
set first_neg = "$&inneg"
let vp2 = vp + step
let vn2 = vn + step
set vp1 = "$&vp"
set vn1 = "$&vn"
alterparam vinpos = $&vp2
alterparam vinneg = $&vn2
reset

tran 0.1n 768n
let dtop = v(topp) - v(topn)
let inpos = 1e9
let inneg = 1e9
meas tran inpos find dtop at=$&tpos
meas tran inneg find dtop at=$&tneg
if inpos gt 1 or inneg gt 1
  echo "comp_delay error: second run gave no top-plate difference"
  quit 1
end
let slope_pos = (inpos - $first_pos)/step
let slope_neg = (inneg - $first_neg)/step
let vp3 = $vp1 + (target - $first_pos)/slope_pos
let vn3 = $vn1 + (-target - $first_neg)/slope_neg
alterparam vinpos = $&vp3
alterparam vinneg = $&vn3
reset

tran 0.1n 768n
let half = v(vdda)[0]/2
let dtop = v(topp) - v(topn)
let inpos = 1e9
let inneg = 1e9
meas tran inpos find dtop at=$&tpos
meas tran inneg find dtop at=$&tneg
let cm = (v(topp) + v(topn))/2
let cm_pos = 1e9
let cm_neg = 1e9
meas tran cm_pos find cm at=$&tpos
meas tran cm_neg find cm at=$&tneg

* out levels after strobe A and B of each test
let lvl_a_pos = 1e9
let lvl_b_pos = 1e9
let lvl_a_neg = 1e9
let lvl_b_neg = 1e9
let at_a_pos = 4*period - 1e-9
let at_b_pos = 5*period - 1e-9
let at_a_neg = 9*period - 1e-9
let at_b_neg = 10*period - 1.5e-9
meas tran lvl_a_pos find v(out) at=$&at_a_pos
meas tran lvl_b_pos find v(out) at=$&at_b_pos
meas tran lvl_a_neg find v(out) at=$&at_a_neg
meas tran lvl_b_neg find v(out) at=$&at_b_neg
if lvl_a_pos gt 1e8 or lvl_b_pos gt 1e8 or lvl_a_neg gt 1e8 or lvl_b_neg gt 1e8
  echo "comp_delay error: out was not found after a strobe"
  quit 1
end
let wrong_decisions = 4
let wrong_decisions = (lvl_a_pos gt half) + (lvl_b_pos lt half) + (lvl_a_neg lt half) + (lvl_b_neg gt half)

* clock pin to out, both at half supply
let window_pos = 4.5*period - 2e-9
let window_neg = 9.5*period - 2e-9
let tclk_pos = 1e9
let tclk_neg = 1e9
let tout_pos = 1e9
let tout_neg = 1e9
meas tran tclk_pos when v(clk)=$&half rise=1 td=$&window_pos
meas tran tout_pos when v(out)=$&half rise=1 td=$&window_pos
meas tran tclk_neg when v(clk)=$&half rise=1 td=$&window_neg
meas tran tout_neg when v(out)=$&half fall=1 td=$&window_neg
let decision_pos_ns = (tout_pos - tclk_pos)*1e9
let decision_neg_ns = (tout_neg - tclk_neg)*1e9
let input_pos_mv = inpos*1e3
let input_neg_mv = inneg*1e3
print input_pos_mv input_neg_mv cm_pos cm_neg wrong_decisions

if abs(inpos) gt 1e-3 or abs(inpos) lt 0.99e-3 or abs(inneg) gt 1e-3 or abs(inneg) lt 0.99e-3
  echo "comp_delay error: the input before a measured strobe is not 1 mV"
  quit 1
end
* a failed operating point can leave vcm far from its value for the whole run
if cm_pos lt 0.5 or cm_pos gt 0.7 or cm_neg lt 0.5 or cm_neg gt 0.7
  echo "comp_delay error: the input common mode is outside 0.5 to 0.7 V"
  quit 1
end
if inpos lt 0 or inneg gt 0
  echo "comp_delay error: the input before a measured strobe has the wrong sign"
  quit 1
end
if wrong_decisions gt 0
  echo "comp_delay error: a strobe decided the wrong way"
  quit 1
end
if tout_pos gt 1e8 or tout_neg gt 1e8 or tclk_pos gt 1e8 or tclk_neg gt 1e8
  echo "comp_delay error: an edge was not found"
  quit 1
end
if decision_pos_ns lt 0 or decision_neg_ns lt 0 or decision_pos_ns gt 38 or decision_neg_ns gt 38
  echo "comp_delay error: out did not switch within the strobe"
  quit 1
end
let decision_ns = decision_pos_ns
if decision_neg_ns gt decision_pos_ns
  let decision_ns = decision_neg_ns
end
print decision_pos_ns decision_neg_ns decision_ns
.endc

.end
