response, output noise and third harmonic of filter_core, the transistor figures beside the model
.include spice/filter_core.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source

* the hd3 bench's tone and level: 200 kHz at 0.405 V peak differential
vsp vsp 0 dc 0.9 ac 0.5 sin(0.9 0.2025 200k)
vsn vsn 0 dc 0.9 ac -0.5 sin(0.9 -0.2025 200k)
xmix vsp vsn inp inn mixer
xdut inp inn outp outn vcm ibias 0 vdd 0 0 vdd 0 vdd vdd 0 filter_core
xload outp outn adc_load

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 20meg
let vout = v(outp)-v(outn)
let vin = v(vsp)-v(vsn)
wrdata ac.txt vout vin

* noise of the differential output against one source, as in the noise bench
alter @vsn[acmag] = 0
alter @vsp[acmag] = 1
noise v(outp,outn) vsp dec 20 1k 1meg
setplot previous
let vn = onoise_spectrum
wrdata noise.txt vn

tran 1n 10u 0 10n
let vout = v(outp)-v(outn)
wrdata hd3.txt vout
.endc
.end
