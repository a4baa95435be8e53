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

* Guesses for the operating point in RUN (design review C3). With no guess,
* ngspice's Newton iteration starts every transistor half on, and a node fed by
* a transistor current source into a transistor that the iteration has turned
* off, such as the reference's pmos mirror into the self-cascoded diode at vbn,
* a cascode source or the folded branches, carries microamperes through
* nanosiemens: the steps reach hundreds of volts, the device limiting bounds
* each device's own voltages but not the node, and the iteration cycles until
* gmin stepping, source stepping or the transient fallback takes over. With
* these guesses every transistor starts in its own region and plain Newton
* converges. Each value is the node's value at tt, 1.8 V and 25 C rounded to
* 10 mV, with the pmos-side nodes at their drop below vdd. Nodes inside stacks
* (cascode sources, tails, folds) are left free: their neighbours fix them, and
* pinning them at tt values sent ss at -40 C off again. The values are guesses
* only; the solution is Newton's own (doc/failures.rst, op_newton rows).
* signal nets and the sense and clamp nodes sit at the common mode from the vcm pin
.nodeset v(o1p)=0.9 v(o1n)=0.9 v(outp)=0.9 v(outn)=0.9
.nodeset v(sum1p)=0.9 v(sum1n)=0.9 v(sum2p)=0.9 v(sum2n)=0.9
.nodeset v(xota1.xcmfb_vs)=0.9 v(xota2.xcmfb_vs)=0.9 v(xwake.vcmc)=0.9
* nmos gate lines: the reference input, the diode, cascode and cmfb tail lines
.nodeset v(ibias)=0.70 v(vbn)=0.69 v(vcn)=1.17 v(vbcm)=0.64
* each cmfb output (cmo), the gate line of its ota's fold sources
.nodeset v(c1)=0.77 v(c2)=0.77
* each driver's gate net: the gate, the Miller zero node and the BIAS switches' node
.nodeset v(xota1.gp)=0.77 v(xota1.gn)=0.77 v(xota1.zp)=0.77 v(xota1.zn)=0.77
.nodeset v(xota1.da)=0.77 v(xota1.db)=0.77
.nodeset v(xota2.gp)=0.77 v(xota2.gn)=0.77 v(xota2.zp)=0.77 v(xota2.zn)=0.77
.nodeset v(xota2.da)=0.77 v(xota2.db)=0.77
* pmos gate lines and the cmfb's pmos diodes, at their drop below vdd. The cmfb's
* nets carry the extracted ota's names (xcmfb_*); with --schematic they are
* xcmfb.*, and ngspice skips the plain-number guess on vs with a warning but
* stops with a .nodeset syntax error on the computed ones below, so a schematic
* run of a bench that includes this file needs the xcmfb_xa and xcmfb_xb lines removed
.nodeset v(vcp)={vdd-1.15} v(vbp)={vdd-1.22}
.nodeset v(xota1.xcmfb_xa)={vdd-0.73} v(xota1.xcmfb_xb)={vdd-0.73}
.nodeset v(xota2.xcmfb_xa)={vdd-0.73} v(xota2.xcmfb_xb)={vdd-0.73}

xbias ibias pd pd_b fc vbn vcn vcp vbp vbcm vdd vss bias
xrc inp inn sum1p sum1n o1p o1n sum2p sum2n outp outn vss rcnet

* each ota's inverting input is the summing node that its own capacitor feeds
xota1 sum1n sum1p a1p a1n vcm c1 cmi1 pd pd_b clamp vbn vcn vcp vbp vbcm vdd vss ota
xota2 sum2n sum2p a2p a2n vcm c2 cmi2 pd pd_b clamp vbn vcn vcp vbp vbcm vdd vss ota

xwake clamp clamp_b rst rst_b vcm o1p o1n outp outn sum1p sum1n sum2p sum2n vdd vss wake
.ends filter_open
