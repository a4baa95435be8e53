port admittances of rcnet from 0.5 to 1 MHz with every port held at the common mode
xrc inp inn sum1p sum1n o1p o1n sum2p sum2n o2p o2n 0 rcnet

* ports held at 0.9 V, inputs and outputs driven in turn
vinp inp 0 dc 0.9 ac 0
vinn inn 0 dc 0.9 ac 0
vo1p o1p 0 dc 0.9 ac 0
vo1n o1n 0 dc 0.9 ac 0
vo2p o2p 0 dc 0.9 ac 0
vo2n o2n 0 dc 0.9 ac 0
vs1p sum1p 0 dc 0.9 ac 0
vs1n sum1n 0 dc 0.9 ac 0
vs2p sum2p 0 dc 0.9 ac 0
vs2n sum2n 0 dc 0.9 ac 0

.control
set wr_singlescale
set wr_vecnames
set appendwrite
foreach port vinp vinn vo1p vo1n vo2p vo2n
  alter $port acmag = 1
  ac lin 3 0.5meg 1meg
  let ys1p = i(vs1p)
  let ys1n = i(vs1n)
  let ys2p = i(vs2p)
  let ys2n = i(vs2n)
  wrdata rcnet_match.txt ys1p ys1n ys2p ys2n
  alter $port acmag = 0
end
.endc
.end
