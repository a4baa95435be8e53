v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and nmos mirrors} 40 -120 0 0 0.3 0.3 {}
T {pmos reference, cascode gate generators} 40 180 0 0 0.3 0.3 {}
T {vcn and vbcm} 40 480 0 0 0.3 0.3 {}
T {fast charge and power-down} 40 780 0 0 0.3 0.3 {}
T {wire-load estimates of the bias lines to both ota, not drawn devices} 40 1380 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=ibias}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=pd}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=pd_b}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=fc}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vbn}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=vcn}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=vcp}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=vbp}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=vbcm}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MS0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=pd_b}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=vbn}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1C L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vcn}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=n1}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=n1}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=vcp}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 L=2 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l17 lab=n2}
C {lab_pin.sym} 880 0 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MP3 L=1 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 80 300 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 120 330 0 1 {name=l23 lab=vcp}
C {lab_pin.sym} 120 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MP1 L=3 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=p1}
C {lab_pin.sym} 320 300 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MP1C L=0.5 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l29 lab=p1}
C {lab_pin.sym} 480 300 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 520 330 0 1 {name=l31 lab=vbp}
C {lab_pin.sym} 520 300 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MP2 L=3 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l34 lab=vcq}
C {lab_pin.sym} 720 330 0 1 {name=l35 lab=vcn}
C {lab_pin.sym} 720 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 600 0 0 {name=MN4 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l41 lab=vcn}
C {lab_pin.sym} 80 600 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 120 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 120 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MP4 L=3 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 600 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 320 630 0 1 {name=l47 lab=p4}
C {lab_pin.sym} 320 600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=MP4C L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l49 lab=p4}
C {lab_pin.sym} 480 600 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 520 630 0 1 {name=l51 lab=vbcm}
C {lab_pin.sym} 520 600 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MN5 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l53 lab=n5}
C {lab_pin.sym} 680 600 0 0 {name=l54 lab=vbcm}
C {lab_pin.sym} 720 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=MF1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 80 900 0 0 {name=l58 lab=fc}
C {lab_pin.sym} 120 930 0 1 {name=l59 lab=fcx}
C {lab_pin.sym} 120 900 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MF2 L=2 W=64 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l61 lab=fcx}
C {lab_pin.sym} 280 900 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 320 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 900 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l65 lab=vbn}
C {lab_pin.sym} 480 900 0 0 {name=l66 lab=pd}
C {lab_pin.sym} 520 930 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l69 lab=vcn}
C {lab_pin.sym} 680 900 0 0 {name=l70 lab=pd}
C {lab_pin.sym} 720 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 900 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l73 lab=vbcm}
C {lab_pin.sym} 880 900 0 0 {name=l74 lab=pd}
C {lab_pin.sym} 920 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1200 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l78 lab=pd_b}
C {lab_pin.sym} 120 1230 0 1 {name=l79 lab=vbp}
C {lab_pin.sym} 120 1200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 280 1200 0 0 {name=l82 lab=pd_b}
C {lab_pin.sym} 320 1230 0 1 {name=l83 lab=vcp}
C {lab_pin.sym} 320 1200 0 1 {name=l84 lab=vdd}
C {capa.sym} 100 1500 0 0 {name=CW1 m=1 value=100f}
C {lab_pin.sym} 100 1470 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} 100 1530 0 0 {name=l86 lab=vss}
C {capa.sym} 300 1500 0 0 {name=CW2 m=1 value=100f}
C {lab_pin.sym} 300 1470 0 0 {name=l87 lab=vcn}
C {lab_pin.sym} 300 1530 0 0 {name=l88 lab=vss}
C {capa.sym} 500 1500 0 0 {name=CW3 m=1 value=100f}
C {lab_pin.sym} 500 1470 0 0 {name=l89 lab=vcp}
C {lab_pin.sym} 500 1530 0 0 {name=l90 lab=vss}
C {capa.sym} 700 1500 0 0 {name=CW4 m=1 value=100f}
C {lab_pin.sym} 700 1470 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 700 1530 0 0 {name=l92 lab=vss}
C {capa.sym} 900 1500 0 0 {name=CW5 m=1 value=100f}
C {lab_pin.sym} 900 1470 0 0 {name=l93 lab=vbcm}
C {lab_pin.sym} 900 1530 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MN2C L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l95 lab=vbp}
C {lab_pin.sym} 480 1200 0 0 {name=l96 lab=vcn}
C {lab_pin.sym} 520 1230 0 1 {name=l97 lab=n2}
C {lab_pin.sym} 520 1200 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MN5C L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 1 {name=l99 lab=vbcm}
C {lab_pin.sym} 680 1200 0 0 {name=l100 lab=vcn}
C {lab_pin.sym} 720 1230 0 1 {name=l101 lab=n5}
C {lab_pin.sym} 720 1200 0 1 {name=l102 lab=vss}
T {lvt, passes ibias with vbn near 0.75 V at ss and -40 C} 135 32 0 0 0.12 0.12 {}
T {cascode, holds MN1 at the drain voltage of its copies} 335 32 0 0 0.12 0.12 {}
T {i_d 8, one unit of the ota tail, long for matching} 535 32 0 0 0.12 0.12 {}
T {one unit, 10 uA into the vcp diode} 735 32 0 0 0.12 0.12 {}
T {four units, 40 uA into the vbp reference} 935 32 0 0 0.12 0.12 {}
T {lvt diode at 10 uA, a large Vsg puts vcp below the fold sources} 135 332 0 0 0.12 0.12 {}
T {i_d and L of the fold sources at 40 uA} 335 332 0 0 0.12 0.12 {}
T {cascode, holds MP1 at the drain voltage of its copies} 535 332 0 0 0.12 0.12 {}
T {a unit of MP5, 10 uA into the vcn diode, saturated down to 1.62 V} 735 332 0 0 0.12 0.12 {}
T {long diode at 10 uA, a large Vgs sets vcn for the nmos cascodes} 135 632 0 0 0.12 0.12 {}
T {a quarter of MP1, 10 uA for vbcm} 335 632 0 0 0.12 0.12 {}
T {cascode, as MP1C} 535 632 0 0 0.12 0.12 {}
T {i_d and L of the cmfb tail at 10 uA} 735 632 0 0 0.12 0.12 {}
T {switch, closed for the fast charge} 135 932 0 0 0.12 0.12 {}
T {eight units, 80 uA slew vbp down at the start of BIAS} 335 932 0 0 0.12 0.12 {}
T {pulls vbn off in power-down} 535 932 0 0 0.12 0.12 {}
T {pulls vcn off in power-down} 735 932 0 0 0.12 0.12 {}
T {pulls vbcm off in power-down} 935 932 0 0 0.12 0.12 {}
T {pulls vbp off in power-down} 135 1232 0 0 0.12 0.12 {}
T {pulls vcp off in power-down} 335 1232 0 0 0.12 0.12 {}
T {cascode, holds MN2 at the drain voltage of its copies} 535 1232 0 0 0.12 0.12 {}
T {cascode, holds MN5 at the cmfb tail drain voltage} 735 1232 0 0 0.12 0.12 {}
T {vcq reference and fast-charge diode} 40 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1800 0 0 {name=MN6 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1770 0 1 {name=l201 lab=vcq}
C {lab_pin.sym} 80 1800 0 0 {name=l202 lab=vbn}
C {lab_pin.sym} 120 1830 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 120 1800 0 1 {name=l204 lab=vss}
T {one unit, 10 uA into the vcq diode, no cascode so vcq never waits for vcn} 135 1832 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MP5 L=3 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l206 lab=vcq}
C {lab_pin.sym} 320 1830 0 1 {name=l207 lab=vcq}
C {lab_pin.sym} 320 1800 0 1 {name=l208 lab=vdd}
T {a quarter of MP1 as a diode at 10 uA, the low overdrive of vbp} 335 1832 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 480 1800 0 0 {name=l210 lab=pd_b}
C {lab_pin.sym} 520 1830 0 1 {name=l211 lab=vcq}
C {lab_pin.sym} 520 1800 0 1 {name=l212 lab=vdd}
T {pulls vcq off in power-down} 535 1832 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1800 0 0 {name=MF3 L=3 W=192 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l213 lab=vdd}
C {lab_pin.sym} 680 1800 0 0 {name=l214 lab=vbp}
C {lab_pin.sym} 720 1830 0 1 {name=l215 lab=fcp}
C {lab_pin.sym} 720 1800 0 1 {name=l216 lab=vdd}
T {twice MP1 at its L, so MF2 adds slew to vbp but does not move its level} 735 1832 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=MF4 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1770 0 1 {name=l217 lab=fcp}
C {lab_pin.sym} 880 1800 0 0 {name=l218 lab=fc}
C {lab_pin.sym} 920 1830 0 1 {name=l219 lab=vbp}
C {lab_pin.sym} 920 1800 0 1 {name=l220 lab=vss}
T {switch, closed for the fast charge} 935 1832 0 0 0.12 0.12 {}
