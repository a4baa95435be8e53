common-mode loop gain of one drawn ota as the first integrator, broken between cmo and cmi
.include benches/fixture.spice
* the bias network is the bench's reference here, from its schematic
.include build/xschem/bias.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
vclamp clamp 0 0
vfc fc 0 0
xref ibias vbench ref_source
xvcm vcm vcm_source
xbias ibias pd pd_b fc vbn vcn vcp vbp vbcm vdd 0 bias

* mixer at the input common mode, through the integrator's input resistors
vsp vsp 0 dc 0.9
vsn vsn 0 dc 0.9
xmix vsp vsn inp inn mixer
* two strips of rcnet's width each, 14.7 kOhm as R1
xrp1 inp rp 0 sky130_fd_pr__res_high_po_0p69 l=14.52
xrp2 rp sum1p 0 sky130_fd_pr__res_high_po_0p69 l=14.52
xrn1 inn rn 0 sky130_fd_pr__res_high_po_0p69 l=14.52
xrn2 rn sum1n 0 sky130_fd_pr__res_high_po_0p69 l=14.52

* integrator under test, its common-mode loop broken at cmo (c1) and cmi (cmi1)
xota1 sum1n sum1p o1p o1n vcm c1 cmi1 pd pd_b clamp vbn vcn vcp vbp vbcm vdd 0 ota
xc1p sum1p o1p sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
xc1n sum1n o1n sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
xload1 o1p o1n adc_load

* next integrator: its input resistors into the virtual ground of a second drawn ota
* 15.8 kOhm as R4
xr4p1 o1p r4p 0 sky130_fd_pr__res_high_po_0p69 l=15.68
xr4p2 r4p sum2p 0 sky130_fd_pr__res_high_po_0p69 l=15.68
xr4n1 o1n r4n 0 sky130_fd_pr__res_high_po_0p69 l=15.68
xr4n2 r4n sum2n 0 sky130_fd_pr__res_high_po_0p69 l=15.68
xota2 sum2n sum2p o2p o2n vcm c2 c2 pd pd_b clamp vbn vcn vcp vbp vbcm vdd 0 ota
xc2p sum2p o2p sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
xc2n sum2n o2n sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
xload2 o2p o2n adc_load

* break point as in the loop bench: amplifier side c1, sense source to x, injection to y, sense source to cmi1
.param vc1=0 ic1=0
vsac1 c1 xc1 0
vinc1 yc1 xc1 dc 0 ac {vc1}
vsbc1 yc1 cmi1 0
iic1 0 xc1 dc 0 ac {ic1}

.control
set wr_singlescale
set wr_vecnames
op

alterparam vc1=1
reset
ac dec 20 1k 1g
let va = v(c1)
let vb = v(cmi1)
wrdata loop_cm_v.txt va vb
alterparam vc1=0
alterparam ic1=1
reset
ac dec 20 1k 1g
let ia = i(vsac1)
let ib = i(vsbc1)
wrdata loop_cm_i.txt ia ib
.endc
.end
