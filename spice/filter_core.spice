* filter_core: bias, two ota, rc network and wake-up switches

.subckt filter_core inp inn outp outn vcm ibias pd pd_b fc clamp clamp_b rst rst_b vdd vss
* every loop closed: each ota's outputs drive their nets, each cmo drives its own cmi
xopen inp inn o1p o1n outp outn o1p o1n outp outn vcm cm1 cm1 cm2 cm2
+ ibias pd pd_b fc clamp clamp_b rst rst_b vdd vss filter_open
.ends filter_core

* filter_open: the wiring of filter_core with its four loops brought out, so that
* the loop bench and the records can break them. a1p/a1n and a2p/a2n are the ota
* output pins, o1p/o1n and outp/outn the nets that they drive, c1 and c2 the cmo
* pins and cmi1 and cmi2 the cmi pins.
.subckt filter_open inp inn a1p a1n a2p a2n o1p o1n outp outn vcm c1 cmi1 c2 cmi2
+ ibias pd pd_b fc clamp clamp_b rst rst_b vdd vss
xbias ibias pd pd_b fc vbn vcn vcp vbp vbcm vdd vss bias
xrc inp inn sum1p sum1n o1p o1n sum2p sum2n outp outn vss rcnet

* each ota's inverting input is the summing node that its own capacitor feeds
xota1 sum1n sum1p a1p a1n vcm c1 cmi1 pd pd_b clamp vbn vcn vcp vbp vbcm vdd vss ota
xota2 sum2n sum2p a2p a2n vcm c2 cmi2 pd pd_b clamp vbn vcn vcp vbp vbcm vdd vss ota

xwake clamp clamp_b rst rst_b vcm o1p o1n outp outn sum1p sum1n sum2p sum2n vdd vss wake
.ends filter_open
