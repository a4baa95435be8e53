start-up from a forced state of the sequencer's flops, vdd at its level and en high from t = 0, 200 mV differential dc input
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

* the first rising edge comes at 25 ns, so the forced state is read before it
vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
ven en_src 0 {vdd}
xclk clk_src clk vdrv logic_driver
xen en_src en vdrv logic_driver

xdut inp inn outp outn vcm ibias clk en ready vdd 0 mellow_biquad
xload outp outn adc_load

* state code {ready, clamp, state_0} from bits 2 to 0 of code, rst from bit 3;
* pd, fc, both synchroniser stages and the count start at 0
.param state0 = {code - 2 * floor(code / 2)}
.param clampq = {floor(code / 2) - 2 * floor(code / 4)}
.param readyq = {floor(code / 4) - 2 * floor(code / 8)}
.param rstq = {floor(code / 8)}

* slave latch of each flop, which holds while clk is low; a dfrtp_1 stores Q
* on a_1108_47# and its inverse on a_1283_21#, a dfstp_1 stores Q on
* a_1032_413# and its inverse on a_1182_261# and a_1602_47#. The instance
* names are those of build/sequencer/sequencer.spice.
.ic v(xdut.xseq.x_70_.a_1108_47#)={state0 * vdd} v(xdut.xseq.x_70_.a_1283_21#)={(1 - state0) * vdd}
.ic v(xdut.xseq.x_67_.a_1032_413#)={clampq * vdd} v(xdut.xseq.x_67_.a_1182_261#)={(1 - clampq) * vdd}
.ic v(xdut.xseq.x_67_.a_1602_47#)={(1 - clampq) * vdd}
.ic v(xdut.xseq.x_74_.a_1108_47#)={readyq * vdd} v(xdut.xseq.x_74_.a_1283_21#)={(1 - readyq) * vdd}
.ic v(xdut.xseq.x_73_.a_1032_413#)={rstq * vdd} v(xdut.xseq.x_73_.a_1182_261#)={(1 - rstq) * vdd}
.ic v(xdut.xseq.x_73_.a_1602_47#)={(1 - rstq) * vdd}
.ic v(xdut.xseq.x_72_.a_1032_413#)=0 v(xdut.xseq.x_72_.a_1182_261#)={vdd} v(xdut.xseq.x_72_.a_1602_47#)={vdd}
.ic v(xdut.xseq.x_65_.a_1108_47#)=0 v(xdut.xseq.x_65_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_64_.a_1108_47#)=0 v(xdut.xseq.x_64_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_69_.a_1108_47#)=0 v(xdut.xseq.x_69_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_71_.a_1108_47#)=0 v(xdut.xseq.x_71_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_66_.a_1108_47#)=0 v(xdut.xseq.x_66_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_76_.a_1108_47#)=0 v(xdut.xseq.x_76_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_68_.a_1108_47#)=0 v(xdut.xseq.x_68_.a_1283_21#)={vdd}
.ic v(xdut.xseq.x_75_.a_1108_47#)=0 v(xdut.xseq.x_75_.a_1283_21#)={vdd}

* the clock source's breakpoints and trtol=0.2 resolve every edge of the
* sequencer's cells, so the step limit can be 10 ns
.options klu trtol=0.2
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(xdut.pd) v(xdut.fc) v(xdut.clamp) v(xdut.rst)
tran 0.1n 4u 0 10n
let pd = v(xdut.pd)
let fc = v(xdut.fc)
let clamp = v(xdut.clamp)
let rst = v(xdut.rst)
let ready = v(ready)
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata sequence.txt pd fc clamp rst ready
meas tran vdiff_end avg vdiff from=3.9u to=4u
meas tran vcm_end avg vcm from=3.9u to=4u
let vdiff_end_mv = vdiff_end * 1000
let cm_end_error_mv = abs(vcm_end - 0.9) * 1000
print vdiff_end_mv cm_end_error_mv
.endc
.end
