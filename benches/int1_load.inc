* int1 supplies, bias, input common mode, crossed loop and loads
* Every int1 bench but the power-up deck includes this once and sets ck, trim0, trim1 and the
* input drive itself.

* Supplies and reference
Vavdd avdd 0 {vdd}
Vavss avss 0 0
Vcmref vcmref 0 1.1

* Bias current from avdd into the pin, so the avdd source carries it
Ibias avdd ibias 10u

* Input common mode, which the decks drive inp and inn from
Vicm icm 0 0.9

* int1, loop closed crossed: outp to fbn and outn to fbp, because the integrator is non-inverting
Xint1 avdd avss inp inn outn outp outp outn vcmref ibias ck trim0 trim1 int1

* Next integrator's input resistor to 0.9 V and 1 pF on each output
Vnext next 0 0.9
Rnextp outp next 40k
Rnextn outn next 40k
Cloadp outp 0 1p
Cloadn outn 0 1p

* Node values near the operating point, without which ngspice can settle on a state outside the rails
.include int1_nodeset.inc
