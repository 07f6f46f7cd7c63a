Switch conduction tables
* Corner, temperature and supply from the run folder
.include corner.spi
.param width=5 nlength=0.15 plength=0.35
.csparam vdd={vdd}
.csparam width={width}

* Supply and channel
vsupply s 0 {vdd}
vch c 0 0

* N switch, gate at vdd, bulk at ground
vnd nd c 0.005
vns ns c -0.005
xmn nd s ns 0 sky130_fd_pr__nfet_01v8_lvt w={width} l={nlength} nf=1 m=1

* P switch, gate at ground, n-well at vdd
vpd pd c 0.005
vps ps c -0.005
xmp pd 0 ps s sky130_fd_pr__pfet_01v8_lvt w={width} l={plength} nf=1 m=1

.control
* Channel sweep
let points = floor(vdd/0.01 + 1e-6) + 1
let k = 0
while k < points
  let vch = 0.01*k
  alter vch dc = vch
  op
  * Take the conductance across the 10 mV between drain and source
  let gn_w = abs(i(vnd))/0.01/width
  let gp_w = abs(i(vpd))/0.01/width
  echo "$&vch $&gn_w $&gp_w" >> conductance.dat
  destroy all
  let k = k + 1
end
echo channel swept over $&points points
.endc
.end
