v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output clamps to vcm} 40 -120 0 0 0.3 0.3 {}
T {integrator resets} 40 480 0 0 0.3 0.3 {}
T {lvt transmission gates, because a plain nfet_01v8 barely conducts at 0.9 V when cold} 40 1050 0 0 0.2 0.2 {}
C {iopin.sym} -300 -300 0 0 {name=p1 lab=clamp}
C {iopin.sym} -300 -270 0 0 {name=p2 lab=clamp_b}
C {iopin.sym} -300 -240 0 0 {name=p3 lab=rst}
C {iopin.sym} -300 -210 0 0 {name=p4 lab=rst_b}
C {iopin.sym} -300 -180 0 0 {name=p5 lab=vcm}
C {iopin.sym} -300 -150 0 0 {name=p6 lab=o1p}
C {iopin.sym} -300 -120 0 0 {name=p7 lab=o1n}
C {iopin.sym} -300 -90 0 0 {name=p8 lab=o2p}
C {iopin.sym} -300 -60 0 0 {name=p9 lab=o2n}
C {iopin.sym} -300 -30 0 0 {name=p10 lab=sum1p}
C {iopin.sym} -300 0 0 0 {name=p11 lab=sum1n}
C {iopin.sym} -300 30 0 0 {name=p12 lab=sum2p}
C {iopin.sym} -300 60 0 0 {name=p13 lab=sum2n}
C {iopin.sym} -300 90 0 0 {name=p14 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=MC1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l1a lab=o1p}
C {lab_pin.sym} 80 0 0 0 {name=l1b lab=clamp}
C {lab_pin.sym} 120 30 0 1 {name=l1c lab=vcmc}
C {lab_pin.sym} 120 0 0 1 {name=l1d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 300 0 0 {name=MC1P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 270 0 1 {name=l1e lab=o1p}
C {lab_pin.sym} 80 300 0 0 {name=l1f lab=clamp_b}
C {lab_pin.sym} 120 330 0 1 {name=l1g lab=vcmc}
C {lab_pin.sym} 120 300 0 1 {name=l1h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MC2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l2a lab=o1n}
C {lab_pin.sym} 280 0 0 0 {name=l2b lab=clamp}
C {lab_pin.sym} 320 30 0 1 {name=l2c lab=vcmc}
C {lab_pin.sym} 320 0 0 1 {name=l2d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MC2P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l2e lab=o1n}
C {lab_pin.sym} 280 300 0 0 {name=l2f lab=clamp_b}
C {lab_pin.sym} 320 330 0 1 {name=l2g lab=vcmc}
C {lab_pin.sym} 320 300 0 1 {name=l2h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MC3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l3a lab=o2p}
C {lab_pin.sym} 480 0 0 0 {name=l3b lab=clamp}
C {lab_pin.sym} 520 30 0 1 {name=l3c lab=vcmc}
C {lab_pin.sym} 520 0 0 1 {name=l3d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 300 0 0 {name=MC3P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 270 0 1 {name=l3e lab=o2p}
C {lab_pin.sym} 480 300 0 0 {name=l3f lab=clamp_b}
C {lab_pin.sym} 520 330 0 1 {name=l3g lab=vcmc}
C {lab_pin.sym} 520 300 0 1 {name=l3h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MC4N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l4a lab=o2n}
C {lab_pin.sym} 680 0 0 0 {name=l4b lab=clamp}
C {lab_pin.sym} 720 30 0 1 {name=l4c lab=vcmc}
C {lab_pin.sym} 720 0 0 1 {name=l4d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 300 0 0 {name=MC4P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l4e lab=o2n}
C {lab_pin.sym} 680 300 0 0 {name=l4f lab=clamp_b}
C {lab_pin.sym} 720 330 0 1 {name=l4g lab=vcmc}
C {lab_pin.sym} 720 300 0 1 {name=l4h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 600 0 0 {name=MR1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 570 0 1 {name=l5a lab=o1p}
C {lab_pin.sym} 80 600 0 0 {name=l5b lab=rst}
C {lab_pin.sym} 120 630 0 1 {name=l5c lab=sum1p}
C {lab_pin.sym} 120 600 0 1 {name=l5d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 900 0 0 {name=MR1P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l5e lab=o1p}
C {lab_pin.sym} 80 900 0 0 {name=l5f lab=rst_b}
C {lab_pin.sym} 120 930 0 1 {name=l5g lab=sum1p}
C {lab_pin.sym} 120 900 0 1 {name=l5h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MR2N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l6a lab=o1n}
C {lab_pin.sym} 280 600 0 0 {name=l6b lab=rst}
C {lab_pin.sym} 320 630 0 1 {name=l6c lab=sum1n}
C {lab_pin.sym} 320 600 0 1 {name=l6d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MR2P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l6e lab=o1n}
C {lab_pin.sym} 280 900 0 0 {name=l6f lab=rst_b}
C {lab_pin.sym} 320 930 0 1 {name=l6g lab=sum1n}
C {lab_pin.sym} 320 900 0 1 {name=l6h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MR3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l7a lab=o2p}
C {lab_pin.sym} 480 600 0 0 {name=l7b lab=rst}
C {lab_pin.sym} 520 630 0 1 {name=l7c lab=sum2p}
C {lab_pin.sym} 520 600 0 1 {name=l7d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 900 0 0 {name=MR3P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 870 0 1 {name=l7e lab=o2p}
C {lab_pin.sym} 480 900 0 0 {name=l7f lab=rst_b}
C {lab_pin.sym} 520 930 0 1 {name=l7g lab=sum2p}
C {lab_pin.sym} 520 900 0 1 {name=l7h lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 600 0 0 {name=MR4N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l8a lab=o2n}
C {lab_pin.sym} 680 600 0 0 {name=l8b lab=rst}
C {lab_pin.sym} 720 630 0 1 {name=l8c lab=sum2n}
C {lab_pin.sym} 720 600 0 1 {name=l8d lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 900 0 0 {name=MR4P L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l8e lab=o2n}
C {lab_pin.sym} 680 900 0 0 {name=l8f lab=rst_b}
C {lab_pin.sym} 720 930 0 1 {name=l8g lab=sum2n}
C {lab_pin.sym} 720 900 0 1 {name=l8h lab=vdd}
T {minimum length for the on-resistance, 7.6 kOhm worst at ss cold} 135 32 0 0 0.12 0.12 {}
T {wider than the nmos, so the gate conducts near vdd} 135 332 0 0 0.12 0.12 {}
T {minimum length for the on-resistance, 7.6 kOhm worst at ss cold} 335 32 0 0 0.12 0.12 {}
T {wider than the nmos, so the gate conducts near vdd} 335 332 0 0 0.12 0.12 {}
T {minimum length for the on-resistance, 7.6 kOhm worst at ss cold} 535 32 0 0 0.12 0.12 {}
T {wider than the nmos, so the gate conducts near vdd} 535 332 0 0 0.12 0.12 {}
T {minimum length for the on-resistance, 7.6 kOhm worst at ss cold} 735 32 0 0 0.12 0.12 {}
T {wider than the nmos, so the gate conducts near vdd} 735 332 0 0 0.12 0.12 {}
T {as the clamps; the charge it injects moves an output by 0.1 mV} 135 632 0 0 0.12 0.12 {}
T {as the clamps} 135 932 0 0 0.12 0.12 {}
T {as the clamps; the charge it injects moves an output by 0.1 mV} 335 632 0 0 0.12 0.12 {}
T {as the clamps} 335 932 0 0 0.12 0.12 {}
T {as the clamps; the charge it injects moves an output by 0.1 mV} 535 632 0 0 0.12 0.12 {}
T {as the clamps} 535 932 0 0 0.12 0.12 {}
T {as the clamps; the charge it injects moves an output by 0.1 mV} 735 632 0 0 0.12 0.12 {}
T {as the clamps} 735 932 0 0 0.12 0.12 {}
T {clamp reference, isolated from the vcm pin} 40 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 1300 0 0 {name=RI W=0.35 L=50 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 1270 0 0 {name=l90 lab=vcm}
C {lab_pin.sym} 100 1330 0 0 {name=l91 lab=vcmc}
C {lab_pin.sym} 80 1300 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1300 0 0 {name=CI model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l93 lab=vcmc}
C {lab_pin.sym} 300 1330 0 0 {name=l94 lab=vss}
T {50 kOhm, so charge that the bias ramp injects reaches the pin over about 0.2 us} 135 1332 0 0 0.12 0.12 {}
T {3.6 pF holds vcmc while the clamps absorb the injected charge} 335 1332 0 0 0.12 0.12 {}
