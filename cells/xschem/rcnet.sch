v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input, damping and crossed feedback resistors} 40 -120 0 0 0.3 0.3 {}
T {four strings of 27 units: R1 + 1k source = R3 for 0 dB, and R3's unit so the gain tracks} 135 32 0 0 0.12 0.12 {}
T {four strings of 27 units: R1 + 1k source = R3 for 0 dB, and R3's unit so the gain tracks} 335 32 0 0 0.12 0.12 {}
T {six 5.73 um strips of 29.68 um, which with their four added heads match the two 91.45 um strips they replace: the widest strip moves most at the resistor corners and drifts with the body, so Q rises where f0 falls} 535 32 0 0 0.12 0.12 {}
T {six 5.73 um strips of 29.68 um, which with their four added heads match the two 91.45 um strips they replace: the widest strip moves most at the resistor corners and drifts with the body, so Q rises where f0 falls} 735 32 0 0 0.12 0.12 {}
T {four strings of 29 units of 0.69 x 3.52 um: both resistor models of the kit agree on this unit within 0.5%, its ends hold a fifth of R3 without drift, and four strings quarter the per-device voltage coefficient} 135 332 0 0 0.12 0.12 {}
T {four strings of 29 units of 0.69 x 3.52 um: both resistor models of the kit agree on this unit within 0.5%, its ends hold a fifth of R3 without drift, and four strings quarter the per-device voltage coefficient} 335 332 0 0 0.12 0.12 {}
T {as R3; f0 = 1/sqrt(R3 R4 C1 C2) centred at 0.97 MHz} 535 332 0 0 0.12 0.12 {}
T {as R3; f0 = 1/sqrt(R3 R4 C1 C2) centred at 0.97 MHz} 735 332 0 0 0.12 0.12 {}
T {integrator capacitors, bottom plate on the ota output} 40 480 0 0 0.3 0.3 {}
T {10 pF as six 28.72 um units, the gencell stopping at 30 um: at the kit's nominal edge the six units give 70.56 um square within 0.1%, and their longer edge moves C by 0.4% more at the cap corners} 135 632 0 0 0.12 0.12 {}
T {10 pF as six 28.72 um units, the gencell stopping at 30 um: at the kit's nominal edge the six units give 70.56 um square within 0.1%, and their longer edge moves C by 0.4% more at the cap corners} 335 632 0 0 0.12 0.12 {}
T {10 pF as six 28.72 um units, the gencell stopping at 30 um: at the kit's nominal edge the six units give 70.56 um square within 0.1%, and their longer edge moves C by 0.4% more at the cap corners} 535 632 0 0 0.12 0.12 {}
T {10 pF as six 28.72 um units, the gencell stopping at 30 um: at the kit's nominal edge the six units give 70.56 um square within 0.1%, and their longer edge moves C by 0.4% more at the cap corners} 735 632 0 0 0.12 0.12 {}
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
C {sky130_fd_pr/res_high_po_0p69.sym} 100 0 0 0 {name=R1PA[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=lR1PAt lab=inp,n1pa[1:26]}
C {lab_pin.sym} 100 30 0 0 {name=lR1PAb lab=n1pa[1:26],sum1p}
C {lab_pin.sym} 80 0 0 0 {name=lR1PAv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 0 0 0 {name=R1PB[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 140 -30 0 0 {name=lR1PBt lab=inp,n1pb[1:26]}
C {lab_pin.sym} 140 30 0 0 {name=lR1PBb lab=n1pb[1:26],sum1p}
C {lab_pin.sym} 120 0 0 0 {name=lR1PBv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 0 0 0 {name=R1PC[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 180 -30 0 0 {name=lR1PCt lab=inp,n1pc[1:26]}
C {lab_pin.sym} 180 30 0 0 {name=lR1PCb lab=n1pc[1:26],sum1p}
C {lab_pin.sym} 160 0 0 0 {name=lR1PCv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 0 0 0 {name=R1PD[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -30 0 0 {name=lR1PDt lab=inp,n1pd[1:26]}
C {lab_pin.sym} 220 30 0 0 {name=lR1PDb lab=n1pd[1:26],sum1p}
C {lab_pin.sym} 200 0 0 0 {name=lR1PDv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 0 0 0 {name=R1NA[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=lR1NAt lab=inn,n1na[1:26]}
C {lab_pin.sym} 300 30 0 0 {name=lR1NAb lab=n1na[1:26],sum1n}
C {lab_pin.sym} 280 0 0 0 {name=lR1NAv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 0 0 0 {name=R1NB[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 -30 0 0 {name=lR1NBt lab=inn,n1nb[1:26]}
C {lab_pin.sym} 340 30 0 0 {name=lR1NBb lab=n1nb[1:26],sum1n}
C {lab_pin.sym} 320 0 0 0 {name=lR1NBv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 0 0 0 {name=R1NC[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -30 0 0 {name=lR1NCt lab=inn,n1nc[1:26]}
C {lab_pin.sym} 380 30 0 0 {name=lR1NCb lab=n1nc[1:26],sum1n}
C {lab_pin.sym} 360 0 0 0 {name=lR1NCv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 0 0 0 {name=R1ND[1:27] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -30 0 0 {name=lR1NDt lab=inn,n1nd[1:26]}
C {lab_pin.sym} 420 30 0 0 {name=lR1NDb lab=n1nd[1:26],sum1n}
C {lab_pin.sym} 400 0 0 0 {name=lR1NDv lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 500 0 0 0 {name=R2P[1:6] W=5.73 L=29.68 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lR2Pt lab=o1p,n2p[1:5]}
C {lab_pin.sym} 500 30 0 0 {name=lR2Pb lab=n2p[1:5],sum1p}
C {lab_pin.sym} 480 0 0 0 {name=lR2Pv lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 700 0 0 0 {name=R2N[1:6] W=5.73 L=29.68 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=lR2Nt lab=o1n,n2n[1:5]}
C {lab_pin.sym} 700 30 0 0 {name=lR2Nb lab=n2n[1:5],sum1n}
C {lab_pin.sym} 680 0 0 0 {name=lR2Nv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 300 0 0 {name=R3PA[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 270 0 0 {name=lR3PAt lab=o2n,n3pa[1:28]}
C {lab_pin.sym} 100 330 0 0 {name=lR3PAb lab=n3pa[1:28],sum1p}
C {lab_pin.sym} 80 300 0 0 {name=lR3PAv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 140 300 0 0 {name=R3PB[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 140 270 0 0 {name=lR3PBt lab=o2n,n3pb[1:28]}
C {lab_pin.sym} 140 330 0 0 {name=lR3PBb lab=n3pb[1:28],sum1p}
C {lab_pin.sym} 120 300 0 0 {name=lR3PBv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 180 300 0 0 {name=R3PC[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 180 270 0 0 {name=lR3PCt lab=o2n,n3pc[1:28]}
C {lab_pin.sym} 180 330 0 0 {name=lR3PCb lab=n3pc[1:28],sum1p}
C {lab_pin.sym} 160 300 0 0 {name=lR3PCv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 220 300 0 0 {name=R3PD[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 220 270 0 0 {name=lR3PDt lab=o2n,n3pd[1:28]}
C {lab_pin.sym} 220 330 0 0 {name=lR3PDb lab=n3pd[1:28],sum1p}
C {lab_pin.sym} 200 300 0 0 {name=lR3PDv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 300 0 0 {name=R3NA[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 270 0 0 {name=lR3NAt lab=o2p,n3na[1:28]}
C {lab_pin.sym} 300 330 0 0 {name=lR3NAb lab=n3na[1:28],sum1n}
C {lab_pin.sym} 280 300 0 0 {name=lR3NAv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 340 300 0 0 {name=R3NB[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 340 270 0 0 {name=lR3NBt lab=o2p,n3nb[1:28]}
C {lab_pin.sym} 340 330 0 0 {name=lR3NBb lab=n3nb[1:28],sum1n}
C {lab_pin.sym} 320 300 0 0 {name=lR3NBv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 380 300 0 0 {name=R3NC[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 380 270 0 0 {name=lR3NCt lab=o2p,n3nc[1:28]}
C {lab_pin.sym} 380 330 0 0 {name=lR3NCb lab=n3nc[1:28],sum1n}
C {lab_pin.sym} 360 300 0 0 {name=lR3NCv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 420 300 0 0 {name=R3ND[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 270 0 0 {name=lR3NDt lab=o2p,n3nd[1:28]}
C {lab_pin.sym} 420 330 0 0 {name=lR3NDb lab=n3nd[1:28],sum1n}
C {lab_pin.sym} 400 300 0 0 {name=lR3NDv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 500 300 0 0 {name=R4PA[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 0 {name=lR4PAt lab=o1p,n4pa[1:28]}
C {lab_pin.sym} 500 330 0 0 {name=lR4PAb lab=n4pa[1:28],sum2p}
C {lab_pin.sym} 480 300 0 0 {name=lR4PAv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 540 300 0 0 {name=R4PB[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 270 0 0 {name=lR4PBt lab=o1p,n4pb[1:28]}
C {lab_pin.sym} 540 330 0 0 {name=lR4PBb lab=n4pb[1:28],sum2p}
C {lab_pin.sym} 520 300 0 0 {name=lR4PBv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 580 300 0 0 {name=R4PC[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 580 270 0 0 {name=lR4PCt lab=o1p,n4pc[1:28]}
C {lab_pin.sym} 580 330 0 0 {name=lR4PCb lab=n4pc[1:28],sum2p}
C {lab_pin.sym} 560 300 0 0 {name=lR4PCv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 620 300 0 0 {name=R4PD[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 620 270 0 0 {name=lR4PDt lab=o1p,n4pd[1:28]}
C {lab_pin.sym} 620 330 0 0 {name=lR4PDb lab=n4pd[1:28],sum2p}
C {lab_pin.sym} 600 300 0 0 {name=lR4PDv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 300 0 0 {name=R4NA[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=lR4NAt lab=o1n,n4na[1:28]}
C {lab_pin.sym} 700 330 0 0 {name=lR4NAb lab=n4na[1:28],sum2n}
C {lab_pin.sym} 680 300 0 0 {name=lR4NAv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 740 300 0 0 {name=R4NB[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 740 270 0 0 {name=lR4NBt lab=o1n,n4nb[1:28]}
C {lab_pin.sym} 740 330 0 0 {name=lR4NBb lab=n4nb[1:28],sum2n}
C {lab_pin.sym} 720 300 0 0 {name=lR4NBv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 780 300 0 0 {name=R4NC[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 270 0 0 {name=lR4NCt lab=o1n,n4nc[1:28]}
C {lab_pin.sym} 780 330 0 0 {name=lR4NCb lab=n4nc[1:28],sum2n}
C {lab_pin.sym} 760 300 0 0 {name=lR4NCv lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 820 300 0 0 {name=R4ND[1:29] W=0.69 L=3.52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 820 270 0 0 {name=lR4NDt lab=o1n,n4nd[1:28]}
C {lab_pin.sym} 820 330 0 0 {name=lR4NDb lab=n4nd[1:28],sum2n}
C {lab_pin.sym} 800 300 0 0 {name=lR4NDv lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=C1P[1:6] model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l9a lab=sum1p}
C {lab_pin.sym} 100 630 0 0 {name=l9b lab=o1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C1N[1:6] model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l10a lab=sum1n}
C {lab_pin.sym} 300 630 0 0 {name=l10b lab=o1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=C2P[1:6] model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 570 0 0 {name=l11a lab=sum2p}
C {lab_pin.sym} 500 630 0 0 {name=l11b lab=o2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=C2N[1:6] model=cap_mim_m3_1 W=28.72 L=28.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l12a lab=sum2n}
C {lab_pin.sym} 700 630 0 0 {name=l12b lab=o2n}
