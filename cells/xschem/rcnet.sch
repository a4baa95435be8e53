v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input, damping and crossed feedback resistors} 40 -120 0 0 0.3 0.3 {}
T {R1 + 1k source = R3 for 0 dB; same segments as R3 so the gain tracks} 135 32 0 0 0.12 0.12 {}
T {R1 + 1k source = R3 for 0 dB; same segments as R3 so the gain tracks} 335 32 0 0 0.12 0.12 {}
T {one strip, so R2 drifts with the body's +0.51e-3/K and Q rises when hot} 535 32 0 0 0.12 0.12 {}
T {one strip, so R2 drifts with the body's +0.51e-3/K and Q rises when hot} 735 32 0 0 0.12 0.12 {}
T {eight segments, each end without drift, so f0 drifts less; 0.35 um for edge bias against the corner} 135 332 0 0 0.12 0.12 {}
T {eight segments, each end without drift, so f0 drifts less; 0.35 um for edge bias against the corner} 335 332 0 0 0.12 0.12 {}
T {as R3; f0 = 1/sqrt(R3 R4 C1 C2) centred at 0.97 MHz} 535 332 0 0 0.12 0.12 {}
T {as R3; f0 = 1/sqrt(R3 R4 C1 C2) centred at 0.97 MHz} 735 332 0 0 0.12 0.12 {}
T {integrator capacitors, bottom plate on the ota output} 40 480 0 0 0.3 0.3 {}
T {10 pF, plates over 30 um keep the edge term under 0.3%} 135 632 0 0 0.12 0.12 {}
T {10 pF, plates over 30 um keep the edge term under 0.3%} 335 632 0 0 0.12 0.12 {}
T {10 pF, plates over 30 um keep the edge term under 0.3%} 535 632 0 0 0.12 0.12 {}
T {10 pF, plates over 30 um keep the edge term under 0.3%} 735 632 0 0 0.12 0.12 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=inp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=inn}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=sum1p}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=sum1n}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=o1p}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=o1n}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=sum2p}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=sum2n}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=o2p}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=o2n}
C {iopin.sym} -300 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1P[1:8] W=0.35 L=0.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=l1a lab=inp,n1p[1:7]}
C {lab_pin.sym} 100 30 0 0 {name=l1b lab=n1p[1:7],sum1p}
C {lab_pin.sym} 80 0 0 0 {name=l1c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R1N[1:8] W=0.35 L=0.91 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l2a lab=inn,n1n[1:7]}
C {lab_pin.sym} 300 30 0 0 {name=l2b lab=n1n[1:7],sum1n}
C {lab_pin.sym} 280 0 0 0 {name=l2c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R2P W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=l3a lab=o1p}
C {lab_pin.sym} 500 30 0 0 {name=l3b lab=sum1p}
C {lab_pin.sym} 480 0 0 0 {name=l3c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=R2N W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=l4a lab=o1n}
C {lab_pin.sym} 700 30 0 0 {name=l4b lab=sum1n}
C {lab_pin.sym} 680 0 0 0 {name=l4c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=R3P[1:8] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=l5a lab=o2n,n3p[1:7]}
C {lab_pin.sym} 100 330 0 0 {name=l5b lab=n3p[1:7],sum1p}
C {lab_pin.sym} 80 300 0 0 {name=l5c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=R3N[1:8] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=l6a lab=o2p,n3n[1:7]}
C {lab_pin.sym} 300 330 0 0 {name=l6b lab=n3n[1:7],sum1n}
C {lab_pin.sym} 280 300 0 0 {name=l6c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=R4P[1:8] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=l7a lab=o1p,n4p[1:7]}
C {lab_pin.sym} 500 330 0 0 {name=l7b lab=n4p[1:7],sum2p}
C {lab_pin.sym} 480 300 0 0 {name=l7c lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=R4N[1:8] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=l8a lab=o1n,n4n[1:7]}
C {lab_pin.sym} 700 330 0 0 {name=l8b lab=n4n[1:7],sum2n}
C {lab_pin.sym} 680 300 0 0 {name=l8c lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1P model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l9a lab=sum1p}
C {lab_pin.sym} 100 630 0 0 {name=l9b lab=o1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C1N model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l10a lab=sum1n}
C {lab_pin.sym} 300 630 0 0 {name=l10b lab=o1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C2P model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l11a lab=sum2p}
C {lab_pin.sym} 500 630 0 0 {name=l11b lab=o2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C2N model=cap_mim_m3_1 W=70.56 L=70.56 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l12a lab=sum2n}
C {lab_pin.sym} 700 630 0 0 {name=l12b lab=o2n}
