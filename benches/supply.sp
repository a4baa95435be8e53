supply current active and powered down, clock running in both, sequencer acting
.include spice/mellow_biquad.spice
.include spice/filter_core.spice
.include build/sequencer/sequencer.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vdrv vdrv 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source
vsp vsp 0 dc 0.9
vsn vsn 0 dc 0.9
xmix vsp vsn inp inn mixer

vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
ven en_src 0 pwl(0 0 200n 0 201n {vdd} 3.5u {vdd} 3.501u 0)
xclk clk_src clk vdrv logic_driver
xen en_src en vdrv logic_driver

xdut inp inn outp outn vcm ibias clk en ready vdd 0 mellow_biquad
xload outp outn adc_load

* the clock source's breakpoints and trtol=0.1 resolve every edge of the
* sequencer's cells, so the step limit can be 10 ns; 0.2 would read the clock
* gate's clock-pin current up to 1.7% off
.options klu trtol=0.1
.control
save i(vdd)
tran 0.1n 5.5u 0 10n
meas tran iactive avg i(vdd) from=3u to=3.5u
meas tran ioff avg i(vdd) from=4.5u to=5.5u
let idd_active_ma = -iactive*1e3
let idd_pd_ua = -ioff*1e6
echo "idd_active_ma = $&idd_active_ma"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end
