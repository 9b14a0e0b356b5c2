comp_delay placeholder
.include ../spice/sar_comp.spice
x1 a b c d vdda 0 sar_comp
vdda vdda 0 {vdd}
va a 0 0.6
vb b 0 0.6
vc c 0 0
.tran 1n 10n
.meas tran decision_ns param='1'
.end
