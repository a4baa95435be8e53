passband tone through the whole macro, sequencer acting
.include spice/mellow_biquad.spice
.include spice/filter_core.spice
.include build/sequencer/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vdrv vdrv 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source

* 200 kHz tone and a 5 MHz tone in the stop band, 0.2 V peak differential each
vsp vsp vspr sin(0.9 0.1 200k)
vspr vspr 0 sin(0 0.1 5meg)
vsn vsn vsnr sin(0.9 -0.1 200k)
vsnr vsnr 0 sin(0 -0.1 5meg)
xmix vsp vsn inp inn mixer

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 200n 0 201n {vdd})
xclk clk_src clk vdrv logic_driver
xen en_src en vdrv logic_driver

xdut inp inn outp outn vcm ibias clk en ready vdd 0 mellow_biquad
xload outp outn adc_load

* the clock source's breakpoints and trtol=0.2 resolve every edge of the
* sequencer's cells, and a 2 ns step limit resolves the 5 MHz tone
.options klu trtol=0.2
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vsp) v(vsn)
tran 0.1n 9u 0 2n
let vout = v(outp)-v(outn)
let vin = v(vsp)-v(vsn)
wrdata tone.txt vin vout
.endc
.end
