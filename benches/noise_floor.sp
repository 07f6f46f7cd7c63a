TERAC int1 resistor noise floor: input-referred noise at 10 kHz with an ideal OTA

* The deck that runs this bench supplies the models, the temperature, vdd, the cells
* res_int1_strings and res_rcmin, and the body noise of res_xhigh_po from
* benches/body_ngspice.inc ahead of the models.
* Chopper held in one phase: the resistors meet the virtual grounds vgp and vgn directly.
.param gain = 1e6

* Differential input at 0.9 V common mode
Vid vid 0 dc 0 ac 1
Vicm icm 0 0.9
Einp inp icm vid 0 0.5
Einn inn icm vid 0 -0.5

* CM regulator output and n-well supply
Vcmo cmo 0 1.38
Vnw vnw 0 {vdd}

* RIN, RCMout and RFB, feedback crossed
Xp inp vgp cmo vgp outn vgp 0 res_int1_strings
Xn inn vgn cmo vgn outp vgn 0 res_int1_strings

* RCMin, vgp and vgn to the midpoint cms
Xcm vgp cms vgn cms 0 vnw res_rcmin

* Feedback capacitors
C1p vgp outn 20p
C1n vgn outp 20p

* Ideal OTA, output common mode at half the supply
Vocm ocm 0 {vdd/2}
Eoutp outp ocm vgp vgn {gain/2}
Eoutn outn ocm vgn vgp {gain/2}

.control
op
let vg = (v(vgp) + v(vgn)) / 2
echo "vg_cm = $&vg"

* Input-referred noise density in nV/sqrt(Hz)
noise v(outp,outn) Vid lin 1 10k 10k
let vn = 1e9 * inoise_spectrum
echo "vn_10k = $&vn"
.endc
.end
