v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fold sources, second-stage loads} 40 -120 0 0 0.3 0.3 {}
T {cascodes, drivers, power-down pull-downs} 40 180 0 0 0.3 0.3 {}
T {input pair, fold cascodes} 40 480 0 0 0.3 0.3 {}
T {tail, fold sinks} 40 780 0 0 0.3 0.3 {}
T {miller compensation, cmfb} 40 1080 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=outp}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vcm}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=cmo}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=cmi}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=pd}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=pd_b}
C {iopin.sym} -300 -45 0 0 {name=p17 lab=clamp}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=vbn}
C {iopin.sym} -300 0 0 0 {name=p11 lab=vcn}
C {iopin.sym} -300 30 0 0 {name=p12 lab=vcp}
C {iopin.sym} -300 60 0 0 {name=p13 lab=vbp}
C {iopin.sym} -300 90 0 0 {name=p14 lab=vbcm}
C {iopin.sym} -300 120 0 0 {name=p15 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M2A L=3 W=214.8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=fp}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2B L=3 W=214.8 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=fn}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M7A L=2 W=291.2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M7B L=2 W=291.2 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=M3A L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l25 lab=fp}
C {lab_pin.sym} 80 300 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 120 330 0 1 {name=l27 lab=gp}
C {lab_pin.sym} 120 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=M3B L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=fn}
C {lab_pin.sym} 280 300 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 320 330 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 320 300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M6A L=0.3 W=22.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 480 300 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M6B L=0.3 W=22.8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 680 300 0 0 {name=l38 lab=gn}
C {lab_pin.sym} 720 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M8A L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=gp}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M8B L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 0 1 {name=l45 lab=gn}
C {lab_pin.sym} 1080 300 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1120 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=M1A L=0.8 W=166.4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l49 lab=fp}
C {lab_pin.sym} 80 600 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 120 630 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 120 600 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=M1B L=0.8 W=166.4 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l53 lab=fn}
C {lab_pin.sym} 280 600 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 320 630 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 320 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M4A L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l57 lab=gp}
C {lab_pin.sym} 480 600 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 520 630 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 520 600 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M4B L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l61 lab=gn}
C {lab_pin.sym} 680 600 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 720 630 0 1 {name=l63 lab=sn}
C {lab_pin.sym} 720 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l65 lab=cmi}
C {lab_pin.sym} 880 600 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 920 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M0 L=2 W=47.6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l69 lab=tail}
C {lab_pin.sym} 80 900 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 120 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 120 900 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M5A L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 480 900 0 0 {name=l74 lab=cmi}
C {lab_pin.sym} 520 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M5B L=2 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l77 lab=sn}
C {lab_pin.sym} 680 900 0 0 {name=l78 lab=cmi}
C {lab_pin.sym} 720 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 1200 0 0 {name=RZA W=1.41 L=3.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1170 0 0 {name=l81 lab=gp}
C {lab_pin.sym} 100 1230 0 0 {name=l82 lab=zp}
C {lab_pin.sym} 80 1200 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 1200 0 0 {name=RZB W=1.41 L=3.1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 0 {name=l84 lab=gn}
C {lab_pin.sym} 300 1230 0 0 {name=l85 lab=zn}
C {lab_pin.sym} 280 1200 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CCA model=cap_mim_m3_1 W=18 L=18 MF=4 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 0 {name=l87 lab=zp}
C {lab_pin.sym} 500 1230 0 0 {name=l88 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=CCB model=cap_mim_m3_1 W=18 L=18 MF=4 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l89 lab=zn}
C {lab_pin.sym} 700 1230 0 0 {name=l90 lab=outn}
T {driver gates held low in power-down} 935 332 0 0 0.12 0.12 {}
T {driver gates held low in power-down} 1135 332 0 0 0.12 0.12 {}
C {cmfb.sym} 1000 1250 0 0 {name=XCMFB}
C {lab_pin.sym} 900 1170 0 0 {name=l91 lab=outp}
C {lab_pin.sym} 900 1210 0 0 {name=l92 lab=outn}
C {lab_pin.sym} 900 1250 0 0 {name=l93 lab=vcm}
C {lab_pin.sym} 900 1290 0 0 {name=l94 lab=vbcm}
C {lab_pin.sym} 900 1330 0 0 {name=l95 lab=vcn}
C {lab_pin.sym} 1100 1170 0 1 {name=l96 lab=cmo}
C {lab_pin.sym} 1100 1210 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1100 1250 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1100 1290 0 1 {name=l99 lab=clamp}
T {i_d 44, L=3 for mismatch, the largest share of the output offset} 135 32 0 0 0.12 0.12 {}
T {i_d 44, L=3 for mismatch, the largest share of the output offset} 335 32 0 0 0.12 0.12 {}
T {i_d 44 at L=2 on the L=3 vbp, so 194 uA at tt, short to keep their area} 535 32 0 0 0.12 0.12 {}
T {i_d 44 at L=2 on the L=3 vbp, so 194 uA at tt, short to keep their area} 735 32 0 0 0.12 0.12 {}
T {i_d 50, lvt for headroom under the sources} 135 332 0 0 0.12 0.12 {}
T {i_d 50, lvt for headroom under the sources} 335 332 0 0 0.12 0.12 {}
T {i_d 8.1, gm2 near 3 gm1, fT over 20 GBW} 535 332 0 0 0.12 0.12 {}
T {i_d 8.1, gm2 near 3 gm1, fT over 20 GBW} 735 332 0 0 0.12 0.12 {}
T {i_d 0.62, gm1 for GBW into Cc, gate area for offset and flicker} 135 632 0 0 0.12 0.12 {}
T {i_d 0.62, gm1 for GBW into Cc, gate area for offset and flicker} 335 632 0 0 0.12 0.12 {}
T {i_d 12, raises the sink resistance at gp} 535 632 0 0 0.12 0.12 {}
T {i_d 12, raises the sink resistance at gp} 735 632 0 0 0.12 0.12 {}
T {i_d 8.2, 6 units of the vbn reference} 135 932 0 0 0.12 0.12 {}
T {i_d 19, long for flicker noise, small for the cmo pole} 535 932 0 0 0.12 0.12 {}
T {i_d 19, long for flicker noise, small for the cmo pole} 735 932 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MDA1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l300 lab=outp}
C {lab_pin.sym} 1280 0 0 0 {name=l301 lab=clamp}
C {lab_pin.sym} 1320 30 0 1 {name=l302 lab=da}
C {lab_pin.sym} 1320 0 0 1 {name=l303 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MDA2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l304 lab=da}
C {lab_pin.sym} 1280 300 0 0 {name=l305 lab=pd_b}
C {lab_pin.sym} 1320 330 0 1 {name=l306 lab=gp}
C {lab_pin.sym} 1320 300 0 1 {name=l307 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MDB1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l308 lab=outn}
C {lab_pin.sym} 1480 0 0 0 {name=l309 lab=clamp}
C {lab_pin.sym} 1520 30 0 1 {name=l310 lab=db}
C {lab_pin.sym} 1520 0 0 1 {name=l311 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 300 0 0 {name=MDB2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l312 lab=db}
C {lab_pin.sym} 1480 300 0 0 {name=l313 lab=pd_b}
C {lab_pin.sym} 1520 330 0 1 {name=l314 lab=gn}
C {lab_pin.sym} 1520 300 0 1 {name=l315 lab=vss}
T {driver diode-connected in BIAS only (clamp and not pd), so the loads run into the driver, not into the clamps} 1335 32 0 0 0.12 0.12 {}
T {second switch of the pair, open in power-down so the clamps hold the outputs at vcm with no current} 1335 332 0 0 0.12 0.12 {}
T {pulls cmi to vss in power-down, so the fold sinks carry nothing} 935 632 0 0 0.12 0.12 {}
T {992 Ohm against 1/gm2 of 400 Ohm at tt, the Miller zero in the left half-plane near 100 MHz} 135 1232 0 0 0.12 0.12 {}
T {as RZA} 335 1232 0 0 0.12 0.12 {}
T {four 18 um plates, 2.64 pF, with gm1 the GBW of 44 MHz} 535 1232 0 0 0.12 0.12 {}
T {as CCA} 735 1232 0 0 0.12 0.12 {}
T {as MDA1} 1535 50 0 0 0.12 0.12 {}
T {as MDA2} 1535 350 0 0 0.12 0.12 {}
