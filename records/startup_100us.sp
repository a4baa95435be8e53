start-up with enable held high while vdd, vcm, the reference and the logic drivers ramp together over 100 us, 200 mV differential dc input
.include spice/mellow_biquad.spice
.include spice/filter_core.spice
.include build/sequencer/sequencer.spice
.include benches/fixture.spice

* every supply, vcm and the mixer's common mode ramp from zero in 100 us, ending at 100.1 us
vdd vdd 0 pwl(0 0 100n 0 100.1u {vdd})
vbench vbench 0 pwl(0 0 100n 0 100.1u {vdd})
vdrv vdrv 0 pwl(0 0 100n 0 100.1u {vdd})
vref vcm_ramp 0 pwl(0 0 100n 0 100.1u 0.9)
rvcm vcm_ramp vcm 200
cvcm vcm 0 20p
vsp vsp vcm_ramp dc 0.1
vsn vsn vcm_ramp dc -0.1
xmix vsp vsn inp inn mixer

xref ibias vbench ref_source
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 {vdd}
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
save v(outp) v(outn) v(vdd) v(ready)
tran 0.1n 104.6u 0 10n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vdd = v(vdd)
let ready = v(ready)
wrdata startup.txt vdd ready vdiff vcm
.endc
.end
