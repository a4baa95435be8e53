* cells with res_high_po devices in three subcircuits and none in the fourth
.subckt rcnet inp inn sum1p sum1n o1p o1n sum2p sum2n o2p o2n vss
XR1P[1] n1p inp vss sky130_fd_pr__res_high_po_0p69 L=3.52 mult=1 m=1
XR1P[2] sum1p n1p vss sky130_fd_pr__res_high_po_0p69 L=3.52 mult=1 m=1
* sky130_fd_pr__res_high_po_0p69 in a comment is left alone
XR2P sum1p o1p vss sky130_fd_pr__res_high_po_5p73 L=91.45 mult=1 m=1
XC1P sum1p o1p sky130_fd_pr__cap_mim_m3_1 W=70.56 L=70.56 MF=1 m=1
.ends rcnet
.subckt ota inp inn outp outn vss
X2 gn zn vss sky130_fd_pr__res_high_po_1p41 l=3.1
X3 tail inn fn vss sky130_fd_pr__nfet_01v8_lvt ad=1.508 pd=10.69 as=1.508 ps=10.69 w=10.4 l=0.8
.ends ota
.subckt wake vcm vcmc vss
XRI vcmc vcm vss sky130_fd_pr__res_high_po_0p35 l=50 mult=1 m=1
.ends wake
.subckt bias ibias vbn vss
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends bias
