integrated output noise of filter_core, estimate from .noise
.include spice/filter_core.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source
vsp vsp 0 dc 0.9 ac 1
vsn vsn 0 dc 0.9
xmix vsp vsn inp inn mixer
xdut inp inn outp outn vcm ibias 0 vdd 0 0 vdd 0 vdd vdd 0 filter_core
xload outp outn adc_load

* one unit of an integrator resistor, against an ideal resistor of the same value, to show that the poly model makes thermal noise
itest 0 rtest dc 0 ac 1
xrtest rtest 0 0 sky130_fd_pr__res_high_po_0p69 L=3.52
iref 0 rref dc 0 ac 1
rref rref 0 10k

.control
noise v(outp,outn) vsp dec 20 1k 1meg
setplot noise2
let vn = onoise_total*1e6
echo "vn_out_uvrms = $&vn"

ac lin 1 1k 1k
let rpoly = real(v(rtest))
let rkohm = rpoly/1000
echo "r_poly_kohm = $&rkohm"
alter rref resistance = rpoly
noise v(rtest) itest lin 2 1k 2k
setplot noise3
let spoly = onoise_spectrum[0]
noise v(rref) iref lin 2 1k 2k
setplot noise5
let ratio = noise3.spoly^2/onoise_spectrum[0]^2
echo "poly_noise_ratio = $&ratio"
.endc
.end
