* The cells of bench powerup
* sar_dac, extracted by Magic
.subckt sar_dac TOPP VSS
C0 TOPP VSS 1f
.ends sar_dac

* sar_comp, extracted by Magic
.subckt sar_comp INP VSS
C0 INP VSS 1f
.ends sar_comp

* sar_sample
.subckt sar_sample VIN VSS
cw_vin VIN VSS 15f
.ends sar_sample

* sar_drv
.subckt sar_drv VCM VSS
cw_vcm VCM VSS 20f
.ends sar_drv
