open-loop gain, output impedance and input noise of one ota with the bias network
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source
vpd pd 0 0
vpdb pd_b 0 {vdd}
vfc fc 0 0
xbias ibias pd pd_b fc vbn vcn vcp vbp vbcm vdd 0 bias

* differential input about 0.9 V, the outputs open; cmo closes on cmi as in filter_core
vic icm 0 0.9
vdummy dummy 0 0
rdummy dummy 0 1k
vip inp icm dc 0 ac 0.5
vin inn icm dc 0 ac -0.5
xota inp inn outp outn vcm cmo cmo pd pd_b 0 vbn vcn vcp vbp vbcm vdd 0 ota
iout outn outp dc 0 ac 0

* a single source for .noise, so the input noise is the differential one
vnic nicm 0 0.9
vnd ninp nicm dc 0 ac 1
xnoise ninp nicm noutp noutn vcm ncmo ncmo pd pd_b 0 vbn vcn vcp vbp vbcm vdd 0 ota

.control
set wr_singlescale
set wr_vecnames
dc vdummy 0 1 1
let vx0 = v(xota.gp)
let vxn0 = v(xota.gn)
let vo0 = v(outp)
let von0 = v(outn)
let vcmo0 = v(cmo)
wrdata ota_op.txt vx0 vxn0 vo0 von0 vcmo0

ac dec 10 10 1g
let a = v(outp)-v(outn)
let yin = -2*i(vip)
wrdata ota_gain.txt a yin

alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @iout[acmag] = 1
ac dec 10 10 1g
let z = v(outp)-v(outn)
wrdata ota_zout.txt z

noise v(noutp,noutn) vnd dec 10 100 100meg
setplot previous
let en = inoise_spectrum
wrdata ota_noise.txt en
.endc
.end
