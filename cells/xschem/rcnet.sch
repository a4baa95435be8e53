v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input, damping and crossed feedback resistors} 40 -120 0 0 0.3 0.3 {}
T {R1 + 1k source = R3 for 0 dB; same segments as R3 so the gain tracks} 135 32 0 0 0.12 0.12 {}
T {R1 + 1k source = R3 for 0 dB; same segments as R3 so the gain tracks} 335 32 0 0 0.12 0.12 {}
T {four strings of four strips, long so R2 drifts with the body and Q rises when hot} 535 32 0 0 0.12 0.12 {}
T {four strings of four strips, long so R2 drifts with the body and Q rises when hot} 735 32 0 0 0.12 0.12 {}
T {four strings of 32 segments: ends without drift hold a third of R3, and four strings average their mismatch; 0.35 um for edge bias against the corner} 135 332 0 0 0.12 0.12 {}
T {four strings of 32 segments: ends without drift hold a third of R3, and four strings average their mismatch; 0.35 um for edge bias against the corner} 335 332 0 0 0.12 0.12 {}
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
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R2PA[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lR2Pat lab=o1p,n2pa[1:3]}
C {lab_pin.sym} 500 30 0 0 {name=lR2Pab lab=n2pa[1:3],sum1p}
C {lab_pin.sym} 480 0 0 0 {name=lR2Pav lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 0 0 0 {name=R2PB[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -30 0 0 {name=lR2Pbt lab=o1p,n2pb[1:3]}
C {lab_pin.sym} 540 30 0 0 {name=lR2Pbb lab=n2pb[1:3],sum1p}
C {lab_pin.sym} 520 0 0 0 {name=lR2Pbv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 0 0 0 {name=R2PC[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 -30 0 0 {name=lR2Pct lab=o1p,n2pc[1:3]}
C {lab_pin.sym} 580 30 0 0 {name=lR2Pcb lab=n2pc[1:3],sum1p}
C {lab_pin.sym} 560 0 0 0 {name=lR2Pcv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 0 0 0 {name=R2PD[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 -30 0 0 {name=lR2Pdt lab=o1p,n2pd[1:3]}
C {lab_pin.sym} 620 30 0 0 {name=lR2Pdb lab=n2pd[1:3],sum1p}
C {lab_pin.sym} 600 0 0 0 {name=lR2Pdv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=R2NA[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=lR2Nat lab=o1n,n2na[1:3]}
C {lab_pin.sym} 700 30 0 0 {name=lR2Nab lab=n2na[1:3],sum1n}
C {lab_pin.sym} 680 0 0 0 {name=lR2Nav lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 0 0 0 {name=R2NB[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 740 -30 0 0 {name=lR2Nbt lab=o1n,n2nb[1:3]}
C {lab_pin.sym} 740 30 0 0 {name=lR2Nbb lab=n2nb[1:3],sum1n}
C {lab_pin.sym} 720 0 0 0 {name=lR2Nbv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 0 0 0 {name=R2NC[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -30 0 0 {name=lR2Nct lab=o1n,n2nc[1:3]}
C {lab_pin.sym} 780 30 0 0 {name=lR2Ncb lab=n2nc[1:3],sum1n}
C {lab_pin.sym} 760 0 0 0 {name=lR2Ncv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 0 0 0 {name=R2ND[1:4] W=0.35 L=9.59 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 -30 0 0 {name=lR2Ndt lab=o1n,n2nd[1:3]}
C {lab_pin.sym} 820 30 0 0 {name=lR2Ndb lab=n2nd[1:3],sum1n}
C {lab_pin.sym} 800 0 0 0 {name=lR2Ndv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 300 0 0 {name=R3PA[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=lR3Pat lab=o2n,n3pa[1:31]}
C {lab_pin.sym} 100 330 0 0 {name=lR3Pab lab=n3pa[1:31],sum1p}
C {lab_pin.sym} 80 300 0 0 {name=lR3Pav lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 140 300 0 0 {name=R3PB[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 140 270 0 0 {name=lR3Pbt lab=o2n,n3pb[1:31]}
C {lab_pin.sym} 140 330 0 0 {name=lR3Pbb lab=n3pb[1:31],sum1p}
C {lab_pin.sym} 120 300 0 0 {name=lR3Pbv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 300 0 0 {name=R3PC[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 180 270 0 0 {name=lR3Pct lab=o2n,n3pc[1:31]}
C {lab_pin.sym} 180 330 0 0 {name=lR3Pcb lab=n3pc[1:31],sum1p}
C {lab_pin.sym} 160 300 0 0 {name=lR3Pcv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 220 300 0 0 {name=R3PD[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 220 270 0 0 {name=lR3Pdt lab=o2n,n3pd[1:31]}
C {lab_pin.sym} 220 330 0 0 {name=lR3Pdb lab=n3pd[1:31],sum1p}
C {lab_pin.sym} 200 300 0 0 {name=lR3Pdv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 300 0 0 {name=R3NA[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=lR3Nat lab=o2p,n3na[1:31]}
C {lab_pin.sym} 300 330 0 0 {name=lR3Nab lab=n3na[1:31],sum1n}
C {lab_pin.sym} 280 300 0 0 {name=lR3Nav lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 340 300 0 0 {name=R3NB[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 340 270 0 0 {name=lR3Nbt lab=o2p,n3nb[1:31]}
C {lab_pin.sym} 340 330 0 0 {name=lR3Nbb lab=n3nb[1:31],sum1n}
C {lab_pin.sym} 320 300 0 0 {name=lR3Nbv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 380 300 0 0 {name=R3NC[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 270 0 0 {name=lR3Nct lab=o2p,n3nc[1:31]}
C {lab_pin.sym} 380 330 0 0 {name=lR3Ncb lab=n3nc[1:31],sum1n}
C {lab_pin.sym} 360 300 0 0 {name=lR3Ncv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 300 0 0 {name=R3ND[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=lR3Ndt lab=o2p,n3nd[1:31]}
C {lab_pin.sym} 420 330 0 0 {name=lR3Ndb lab=n3nd[1:31],sum1n}
C {lab_pin.sym} 400 300 0 0 {name=lR3Ndv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 300 0 0 {name=R4PA[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=lR4Pat lab=o1p,n4pa[1:31]}
C {lab_pin.sym} 500 330 0 0 {name=lR4Pab lab=n4pa[1:31],sum2p}
C {lab_pin.sym} 480 300 0 0 {name=lR4Pav lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 540 300 0 0 {name=R4PB[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 540 270 0 0 {name=lR4Pbt lab=o1p,n4pb[1:31]}
C {lab_pin.sym} 540 330 0 0 {name=lR4Pbb lab=n4pb[1:31],sum2p}
C {lab_pin.sym} 520 300 0 0 {name=lR4Pbv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 580 300 0 0 {name=R4PC[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 580 270 0 0 {name=lR4Pct lab=o1p,n4pc[1:31]}
C {lab_pin.sym} 580 330 0 0 {name=lR4Pcb lab=n4pc[1:31],sum2p}
C {lab_pin.sym} 560 300 0 0 {name=lR4Pcv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 620 300 0 0 {name=R4PD[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 620 270 0 0 {name=lR4Pdt lab=o1p,n4pd[1:31]}
C {lab_pin.sym} 620 330 0 0 {name=lR4Pdb lab=n4pd[1:31],sum2p}
C {lab_pin.sym} 600 300 0 0 {name=lR4Pdv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 300 0 0 {name=R4NA[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=lR4Nat lab=o1n,n4na[1:31]}
C {lab_pin.sym} 700 330 0 0 {name=lR4Nab lab=n4na[1:31],sum2n}
C {lab_pin.sym} 680 300 0 0 {name=lR4Nav lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 740 300 0 0 {name=R4NB[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 740 270 0 0 {name=lR4Nbt lab=o1n,n4nb[1:31]}
C {lab_pin.sym} 740 330 0 0 {name=lR4Nbb lab=n4nb[1:31],sum2n}
C {lab_pin.sym} 720 300 0 0 {name=lR4Nbv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 300 0 0 {name=R4NC[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 780 270 0 0 {name=lR4Nct lab=o1n,n4nc[1:31]}
C {lab_pin.sym} 780 330 0 0 {name=lR4Ncb lab=n4nc[1:31],sum2n}
C {lab_pin.sym} 760 300 0 0 {name=lR4Ncv lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 820 300 0 0 {name=R4ND[1:32] W=0.35 L=1.02 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 0 {name=lR4Ndt lab=o1n,n4nd[1:31]}
C {lab_pin.sym} 820 330 0 0 {name=lR4Ndb lab=n4nd[1:31],sum2n}
C {lab_pin.sym} 800 300 0 0 {name=lR4Ndv lab=vss}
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
