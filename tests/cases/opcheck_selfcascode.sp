self-cascoded nmos diode fed by a pmos current source, the structure of the bias cell's vbn and vbcm
* the test puts the kit's library in place of KIT_LIB and the guess in place of GUESS
.lib KIT_LIB tt
vdd vdd 0 1.8
vbp vbp 0 0.577
vc c 0 1.17
* pmos current source, about 10 uA
xmp x vbp vdd vdd sky130_fd_pr__pfet_01v8 l=3 w=24
* self-cascoded diode: the lower device's gate on the upper device's drain
xmc x c n 0 sky130_fd_pr__nfet_01v8 l=0.5 w=2
xmn n x 0 0 sky130_fd_pr__nfet_01v8 l=2 w=16
GUESS
.control
op
print v(x) v(n)
.endc
.end
