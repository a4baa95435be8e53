third harmonic of filter_core at 0.8 Vppd, 200 kHz, controls at their RUN levels
.include spice/filter_core.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source

* the hd3 bench's tone and level at the mixer
vsp vsp 0 sin(0.9 0.2025 200k)
vsn vsn 0 sin(0.9 -0.2025 200k)
xmix vsp vsn inp inn mixer
xdut inp inn outp outn vcm ibias 0 vdd 0 0 vdd 0 vdd vdd 0 filter_core
xload outp outn adc_load

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1n 10u 0 10n
let vout = v(outp)-v(outn)
wrdata hd3.txt vout
.endc
.end
