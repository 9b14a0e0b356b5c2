comp_noise: sar_comp input noise over the preamp integration time

* ngspice has no periodic noise analysis, so this is an estimate. A transient finds the integration
* time T, then the preamp is held at the middle of its ramp and its input noise is integrated up to
* 1/(2 T), the noise bandwidth of an integration that lasts T.

.param tc=76.923n
.param rhold=1e12 vhold=0.5

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sar_comp.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* inputs 1 mV apart at half the reference
vinp inp_src 0 dc {vref/2+0.5m} ac 1
vinn inn_src 0 dc {vref/2-0.5m}
rinp inp_src inp 50
rinn inn_src inn 50

* clock through the kit clock buffer; its dc level holds the strobe high in the noise run
vclk clk_src 0 dc {vdd} pulse(0 {vdd} {0.5*tc-0.25n} 0.5n 0.5n {0.5*tc-0.5n} {tc})
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vddd vddd clk sky130_fd_sc_hd__clkbuf_2

xcomp inp inn clk out vdda 0 sar_comp
xload out 0 0 vddd vddd dout sky130_fd_sc_hd__buf_2

* wire-load estimates, as in the top level
cw_clk clk 0 20f
cw_out out 0 5f

* preamp holds, open in the transient (rhold=1e12) and closed in the noise run (rhold=1)
* the output is the difference of the two drain currents, 1 V per mA
vholdp holdp 0 {vhold}
vholdn holdn 0 {vhold}
rholdp xcomp.dp holdp {rhold}
rholdn xcomp.dn holdn {rhold}
rholdt xcomp.idle 0 {rhold}
hsensep sensep 0 vholdp 1k
hsensen noise_out sensep vholdn -1k

.control
set num_threads=1
save v(xcomp.dp) v(xcomp.dn) v(xcomp.lp) v(xcomp.ln) v(xcomp.idle) v(vdda) i(vholdp) i(vholdn)

* integration time of the second strobe
let period = 76.923e-9
let window = 1.5*period - 1e-9
tran 0.01n 160n
let threshold = 0.1*v(vdda)[0]
let ramp = (v(xcomp.dp) + v(xcomp.dn))/2
let gap = abs(v(xcomp.lp) - v(xcomp.ln))
let tstart = 1e9
let tend = 1e9
let ramp_end = 1e9
meas tran tstart when ramp=0.02 rise=1 td=$&window
meas tran tend when gap=$&threshold rise=1 td=$&window
meas tran ramp_end find ramp at=$&tend
if tstart gt 1e8 or tend gt 1e8 or ramp_end gt 1e8
  echo "comp_noise error: the preamp ramp or the latch decision was not found"
  quit 1
end
let integration_ns = (tend - tstart)*1e9
if integration_ns lt 0.05 or integration_ns gt 20
  echo "comp_noise error: the integration time is out of range"
  quit 1
end
let fstop = 1/(2*(tend - tstart))
let vmid = ramp_end/2
set fstop_hz = "$&fstop"
* the sweep starts five decades below 1/(2 T), so its last point lands exactly there
let fstart = fstop/1e5
set fstart_hz = "$&fstart"
print integration_ns ramp_end

* noise at the middle of the ramp with the tail on
alterparam rhold = 1
alterparam vhold = $&vmid
reset
op
let preamp_p_ua = -1e9
let preamp_n_ua = -1e9
let tail_gate = 1e9
let preamp_p_ua = i(vholdp)*1e6
let preamp_n_ua = i(vholdn)*1e6
let tail_gate = v(xcomp.idle)
print preamp_p_ua preamp_n_ua tail_gate
if preamp_p_ua lt 1 or preamp_n_ua lt 1 or tail_gate gt 0.1
  echo "comp_noise error: the preamp is not conducting in the noise run"
  quit 1
end
noise v(noise_out) vinp dec 50 $fstart_hz $fstop_hz
setplot noise2
let noise_uv = 1e9
let noise_uv = inoise_total*1e6
if noise_uv gt 1e8
  echo "comp_noise error: the noise run gave no total"
  quit 1
end
print noise_uv
.endc

.end
