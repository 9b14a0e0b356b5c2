sample_tau: tracking time constant of the sampling gates with their plates
.include ../spice/sar_sample.spice
.include ../spice/sar_drv.spice
.include ../spice/sar_dac.spice
.param step=5m hold=60n

* supplies, with VDDA at its ripple trough
vsupa VDDA 0 {vdd-0.025}
vrefs vref_src 0 {vref}
rrefs vref_src VREF 10

* 5 mV steps onto 0, 0.4, 0.8 and 1.2 V, each held 60 ns
vins vin_src 0 pwl(0 {0-step} {hold} {0-step} {hold+0.1n} 0
+ {2*hold} 0 {2*hold+0.1n} {0.4-step} {3*hold} {0.4-step} {3*hold+0.1n} 0.4
+ {4*hold} 0.4 {4*hold+0.1n} {0.8-step} {5*hold} {0.8-step} {5*hold+0.1n} 0.8
+ {6*hold} 0.8 {6*hold+0.1n} {1.2-step} {7*hold} {1.2-step} {7*hold+0.1n} 1.2)
rins vin_src VIN 50

* sampling phase: gates closed, top plates at VCM, MSB drivers off
vsb SB 0 {vdd}
vts TS 0 {vdd}
vup UP 0 {vdd}
vdn DN 0 0
vdn5 DN5 0 {vdd}
vtrim TRIM6 0 {vdd}
vtrimoff TRIMOFF 0 0

xsample VIN BP9 BP8 BP7 BP6 SB VDDA 0 sar_sample
xdrv UP UP UP UP UP UP UP UP UP UP DN DN DN DN DN5 DN5 DN5 DN5 DN5 DN5
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VCM VDDA 0 sar_drv
xdac BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 TOPP TOPN VCM TS
+ TRIM6 TRIMOFF TRIMOFF TRIMOFF TRIMOFF TRIMOFF TRIMOFF VDDA 0 sar_dac

.tran 0.01n {8*hold}

* time to 1/e of each step on the 8 Cu and the 1 Cu plate
.meas tran tau9_0 trig at={hold} targ v(BP9) val={0-step/exp(1)} rise=1
.meas tran tau9_4 trig at={3*hold} targ v(BP9) val={0.4-step/exp(1)} rise=1
.meas tran tau9_8 trig at={5*hold} targ v(BP9) val={0.8-step/exp(1)} rise=1
.meas tran tau9_12 trig at={7*hold} targ v(BP9) val={1.2-step/exp(1)} rise=1
.meas tran tau6_0 trig at={hold} targ v(BP6) val={0-step/exp(1)} rise=1
.meas tran tau6_8 trig at={5*hold} targ v(BP6) val={0.8-step/exp(1)} rise=1
.meas tran tau_max_ns param='max(max(tau9_0,tau9_4),max(max(tau9_8,tau9_12),max(tau6_0,tau6_8)))*1e9'
.meas tran tau_min_ns param='min(min(tau9_0,tau9_4),min(min(tau9_8,tau9_12),min(tau6_0,tau6_8)))*1e9'
.meas tran tau_spread_ns param='tau_max_ns-tau_min_ns'
.meas tran tau_08_ns param='tau9_8*1e9'

.control
set num_threads=1
save v(BP9) v(BP6)
.endc
.end
