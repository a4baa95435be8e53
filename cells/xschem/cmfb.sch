v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sense divider and lag network} 40 -180 0 0 0.3 0.3 {}
T {error amplifier} 40 160 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=outp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=outn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=vbcm}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vcn}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=cmo}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=vss}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=clamp}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1 W=0.35 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 100 30 0 0 {name=l2 lab=vs}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R2 W=0.35 L=400 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 300 30 0 0 {name=l5 lab=vs}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l7 lab=vs}
C {lab_pin.sym} 500 30 0 0 {name=l8 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l9 lab=vs}
C {lab_pin.sym} 700 30 0 0 {name=l10 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C3 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l43 lab=vs}
C {lab_pin.sym} 900 30 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 300 0 0 {name=M1 L=1.5 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l11 lab=xa}
C {lab_pin.sym} 80 300 0 0 {name=l12 lab=vs}
C {lab_pin.sym} 120 330 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 120 300 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=M2 L=1.5 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l15 lab=xb}
C {lab_pin.sym} 280 300 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 320 300 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M3 L=2 W=126.4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 480 300 0 0 {name=l20 lab=vbcm}
C {lab_pin.sym} 520 330 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 520 300 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 600 0 0 {name=M4 L=1.5 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 80 600 0 0 {name=l24 lab=xa}
C {lab_pin.sym} 120 630 0 1 {name=l25 lab=xa}
C {lab_pin.sym} 120 600 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 600 0 0 {name=M5 L=1.5 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l28 lab=xb}
C {lab_pin.sym} 320 630 0 1 {name=l29 lab=xb}
C {lab_pin.sym} 320 600 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=M6 L=1.5 W=32 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l32 lab=xb}
C {lab_pin.sym} 520 630 0 1 {name=l33 lab=cmo}
C {lab_pin.sym} 520 600 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M8 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l35 lab=cmo}
C {lab_pin.sym} 680 600 0 0 {name=l36 lab=vcn}
C {lab_pin.sym} 720 630 0 1 {name=l37 lab=nd}
C {lab_pin.sym} 720 600 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M7 L=2 W=13.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l39 lab=nd}
C {lab_pin.sym} 680 900 0 0 {name=l40 lab=cmo}
C {lab_pin.sym} 720 930 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l42 lab=vss}
T {i_d 3.5, gm/ID near 20 divides the mirror errors, 144 um2 for offset} 135 332 0 0 0.12 0.12 {}
T {i_d 4.1, wide for headroom under the pair at ss} 535 332 0 0 0.12 0.12 {}
T {i_d 55, strong inversion for matching, small for the xb pole} 135 632 0 0 0.12 0.12 {}
T {i_d 55, strong inversion for matching, small for the xb pole} 335 632 0 0 0.12 0.12 {}
T {i_d 55, a copy of M5 into cmo} 535 632 0 0 0.12 0.12 {}
T {i_d 19, holds nd at the sink drain voltage} 735 632 0 0 0.12 0.12 {}
T {i_d 19, W sets the sinks to the fold current at a balanced pair} 735 932 0 0 0.12 0.12 {}
T {i_d 3.5, matched to M1} 335 332 0 0 0.12 0.12 {}
T {400 kOhm each, with C3 the lag pole near 0.45 MHz} 135 -28 0 0 0.12 0.12 {}
T {with R1 the lag zero near 1.3 MHz} 535 -28 0 0 0.12 0.12 {}
T {common-mode gain falls 3 times between the lag pole and zero} 935 -28 0 0 0.12 0.12 {}
T {as R1} 335 -28 0 0 0.12 0.12 {}
T {as C1} 735 -28 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=M9 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l90 lab=vs}
C {lab_pin.sym} 880 300 0 0 {name=l91 lab=clamp}
C {lab_pin.sym} 920 330 0 1 {name=l92 lab=vcm}
C {lab_pin.sym} 920 300 0 1 {name=l93 lab=vss}
T {lvt, holds vs at vcm while the clamps hold, so the pair sits balanced and cmo cannot latch} 935 332 0 0 0.12 0.12 {}
