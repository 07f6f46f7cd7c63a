Switch conductance mismatch
* Mismatch corner and the sample's seed from the run folder
.include corner.spi
.param width=5 nlength=0.15 plength=0.35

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
echo seed $rndseed
foreach level 0.8 0.9 1.0 1.1 1.2 1.3
  alter vch dc = $level
  op
  * Take the conductance of each whole device across its 10 mV
  let gn = abs(i(vnd))/0.01
  let gp = abs(i(vpd))/0.01
  echo "nfet_01v8_lvt $level $&gn" >> conductance.dat
  echo "pfet_01v8_lvt $level $&gp" >> conductance.dat
  destroy all
end
.endc
.end
