third harmonic at 0.8 Vppd output, 200 kHz, sequencer acting
.include spice/mellow_biquad.spice
.include spice/filter_core.spice
.include build/sequencer/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vdrv vdrv 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source

* 200 kHz at 0.405 V peak differential, for 0.8 Vppd after the passband droop
vsp vsp 0 sin(0.9 0.2025 200k)
vsn vsn 0 sin(0.9 -0.2025 200k)
xmix vsp vsn inp inn mixer

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 200n 0 201n {vdd})
xclk clk_src clk vdrv logic_driver
xen en_src en vdrv logic_driver

xdut inp inn outp outn vcm ibias clk en ready vdd 0 mellow_biquad
xload outp outn adc_load

* the clock source's breakpoints and trtol=0.2 resolve every edge of the
* sequencer's cells, so the step limit can be 10 ns
.options klu trtol=0.2
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 0.1n 10u 0 10n
let vout = v(outp)-v(outn)
wrdata hd3.txt vout
.endc
.end
