R and C spread
* Corner from the run folder
.include corner.spi

* Resistor unit, small DC current
ir 0 r dc 1u
xr r 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=3.35

* MIM capacitor, AC current
ic 0 c dc 0 ac 1
* Give the capacitor node a DC path far above its 100 kHz impedance
rc c 0 1e12
xc c 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
op
let r_ohm = v(r)/1u
set resistance = $&r_ohm
ac lin 1 100k 100k
* Take the susceptance, which the DC path does not touch
let c_f = imag(1/v(c))/(2*pi*100k)
echo "$resistance $&c_f" > spread.dat
.endc
.end
