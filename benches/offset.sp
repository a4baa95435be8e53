differential output offset of filter_core with the inputs at the common mode, one mismatch sample a run
.include spice/filter_core.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source
vsp vsp 0 dc 0.9
vsn vsn 0 dc 0.9
xmix vsp vsn inp inn mixer
xdut inp inn outp outn vcm ibias 0 vdd 0 0 vdd 0 vdd vdd 0 filter_core
xload outp outn adc_load

.control
op
let vos_out_mv = (v(outp)-v(outn))*1e3

* output common mode of each ota against the 0.9 V that the adc expects
let cm1_mv = abs((v(xdut.o1p)+v(xdut.o1n))/2-0.9)*1e3
let cm2_mv = abs((v(outp)+v(outn))/2-0.9)*1e3
let cm_error_mv = (cm1_mv+cm2_mv+abs(cm1_mv-cm2_mv))/2
echo "vos_out_mv = $&vos_out_mv"
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
