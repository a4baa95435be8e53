static transfer of the two ota stages, lines through the operating point with the inner nodes forced
.include benches/fixture.spice

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
xref ibias vbench ref_source
xvcm vcm vcm_source
vpd pd 0 0
vpdb pd_b 0 {vdd}
vfc fc 0 0
xbias ibias pd pd_b fc vbn vcn vcp vbp vbcm vdd 0 bias
xota inp inn outp outn vcm cmo cmo pd pd_b 0 vbn vcn vcp vbp vbcm vdd 0 ota

* the line parameter t sets the differential input, the driver gates gp, gn and the
* outputs through gains that each line alters, and vgx offsets the gates for the grids;
* the halves stay symmetric about the operating points vx0 and vo0 that ota_ac.sp finds
vt t 0 dc 0
vic icm 0 0.9
eip inp icm t 0 0
ein icm inn inp icm 1
vxc xc 0 {vx0}
vgx xg xc dc 0
exp xota.gp xg t 0 0
exn xc xota.gn xota.gp xc 1
voc oc 0 {vo0}
eop outp oc t 0 0
eon oc outn outp oc 1

* per-side differential currents out of the first stage at the driver gates and out of the outputs
.control
set wr_singlescale
set wr_vecnames
set appendwrite

* vectors made before the first analysis stay visible in every plot
compose idgain values 0.015 0 0.015 0.015 0.015 0.0075 0.015 0.0075
compose xgain1 values 0 0.06 0.06 (-0.06) 0.03 0.06 (-0.03) (-0.06)
compose xgain2 values 0.06 0 0.06 0.06 0.06 0.03 0.06 0.03
compose ogain values 0 0.6 0.6 (-0.6) 0.3 0.6 (-0.3) (-0.6)
compose xgrid1 values (-0.3) (-0.25) (-0.2) (-0.15) (-0.1) (-0.05) 0 0.05 0.1 0.15 0.2 0.25 0.3
compose xgrid2 values (-0.3) (-0.25) (-0.2) (-0.15) (-0.1) (-0.05) 0 0.05 0.1 0.15 0.2 0.25 0.3
let n = 0

* stage 1: lines in (vid, vx) with the outputs at vo0, scales 30 mV and 120 mV
while n < length(idgain)
  let g = idgain[n]
  alter @eip[gain] = g
  let g = xgain1[n]
  alter @exp[gain] = g
  dc vt -1 1 0.125
  let vid = v(inp)-v(inn)
  let vxd = v(xota.gp)-v(xota.gn)
  let i1 = (i(exp)+i(exn))/2
  wrdata stage1.txt vid vxd i1
  let n = n + 1
end
alter @eip[gain] = 0
let n = 0

* stage 2: lines in (vx, vo) with the input at zero, scales 120 mV and 1.2 V
while n < length(xgain2)
  let g = xgain2[n]
  alter @exp[gain] = g
  let g = ogain[n]
  alter @eop[gain] = g
  dc vt -1 1 0.125
  let vxd = v(xota.gp)-v(xota.gn)
  let vod = v(outp)-v(outn)
  let i2 = (i(eop)+i(eon))/2
  wrdata stage2.txt vxd vod i2
  let n = n + 1
end

* coarse grids over the whole swing for large signals, one dc sweep a row
alter @eip[gain] = 1
alter @exp[gain] = 0
alter @eop[gain] = 0
let n = 0
while n < length(xgrid1)
  let g = xgrid1[n]/2
  alter vgx dc = g
  dc vt -0.06 0.06 0.01
  let vid = v(inp)-v(inn)
  let vxd = v(xota.gp)-v(xota.gn)
  let i1 = (i(exp)+i(exn))/2
  wrdata grid1.txt vid vxd i1
  let n = n + 1
end
alter @eip[gain] = 0
alter @eop[gain] = 1
let n = 0
while n < length(xgrid2)
  let g = xgrid2[n]/2
  alter vgx dc = g
  dc vt -0.8 0.8 0.1
  let vxd = v(xota.gp)-v(xota.gn)
  let vod = v(outp)-v(outn)
  let i2 = (i(eop)+i(eon))/2
  wrdata grid2.txt vxd vod i2
  let n = n + 1
end
.endc
.end
