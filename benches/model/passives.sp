admittance matrix of rcnet with the wake switches open, at the ports of the biquad
.include benches/fixture.spice

vdd vdd 0 {vdd}
xvcm vcm vcm_source
xrc inp inn sum1p sum1n o1p o1n sum2p sum2n o2p o2n 0 rcnet
xwake 0 vdd 0 vdd vcm o1p o1n o2p o2n sum1p sum1n sum2p sum2n vdd 0 wake

* every port held at the common mode, one driven at a time
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9 ac 0
vs1p sum1p 0 dc 0.9 ac 0
vs1n sum1n 0 dc 0.9 ac 0
vo1p o1p 0 dc 0.9 ac 0
vo1n o1n 0 dc 0.9 ac 0
vs2p sum2p 0 dc 0.9 ac 0
vs2n sum2n 0 dc 0.9 ac 0
vo2p o2p 0 dc 0.9 ac 0
vo2n o2n 0 dc 0.9 ac 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach port vinp vinn vs1p vs1n vo1p vo1n vs2p vs2n vo2p vo2n
  alter $port acmag = 1
  ac dec 2 10k 1meg
  let yinp = -i(vinp)
  let yinn = -i(vinn)
  let ys1p = -i(vs1p)
  let ys1n = -i(vs1n)
  let yo1p = -i(vo1p)
  let yo1n = -i(vo1n)
  let ys2p = -i(vs2p)
  let ys2n = -i(vs2n)
  let yo2p = -i(vo2p)
  let yo2n = -i(vo2n)
  wrdata passives.txt yinp yinn ys1p ys1n yo1p yo1n ys2p ys2n yo2p yo2n
  alter $port acmag = 0
end
.endc
.end
