wake-up from enable with a 200 mV differential dc input, sequencer acting
.include spice/mellow_biquad.spice
.include spice/filter_core.spice
.include build/sequencer/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vdrv vdrv 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source
vsp vsp 0 dc 1.0
vsn vsn 0 dc 0.8
xmix vsp vsn inp inn mixer

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 500n 0 501n {vdd})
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
save v(outp) v(outn) v(en) v(ready) v(vcm) v(xdut.clamp) v(xdut.pd) v(xdut.fc) i(vdd)
+ v(xdut.xcore.cm1) v(xdut.xcore.cm2)
tran 0.1n 5u 0 10n
* the pin first, because the next line makes vcm a vector of its own
let vref = v(vcm)
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let en = v(en)
let ready = v(ready)
let clamp = v(xdut.clamp)
let pd = v(xdut.pd)
let fc = v(xdut.fc)
let idd = -i(vdd)
* each ota's cmo, which filter_core ties to its cmi
let cmo1 = v(xdut.xcore.cm1)
let cmo2 = v(xdut.xcore.cm2)
wrdata wake.txt en vdiff vcm ready vref clamp pd fc idd cmo1 cmo2
.endc
.end
