TERAC int1 power-up: closed-loop DC gain and common-mode feedback headroom after a 10 us supply ramp
* int1 closed as its user guide closes it, with no node values: every source ramps from 0 with
* avdd over 10 us, and the transient starts from all nodes at 0 V (uic), so the run finds the
* state that a power-up finds. ck is held low, so the choppers stay in one phase. The inputs
* carry +10 mV of differential drive until 26 us and -10 mV after it; the closed-loop DC gain is
* the change of the output over the change of the input, which a sample's offset leaves out.
* The first level is read from 24 us to 26 us, 14 us after the ramp ends, and the second from
* 42 us to 44 us, 16 us after the step: five RFB*C1 time constants of 3.2 us at nominal C1.
* The sensing device's drain-source voltage is printed at both levels; the test takes the least.

* Supplies, reference, bias and input common mode, ramped with avdd
Vavdd avdd 0 pwl(0 0 10u {vdd})
Vcmref vcmref 0 pwl(0 0 10u 1.1)
Ibias avdd ibias pwl(0 0 10u 10u)
Vinp inp 0 pwl(0 0 10u 0.905 26u 0.905 26.1u 0.895)
Vinn inn 0 pwl(0 0 10u 0.895 26u 0.895 26.1u 0.905)
Vck ck 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0

* int1, loop closed crossed: outp to fbn and outn to fbp
Xint1 avdd 0 inp inn outn outp outp outn vcmref ibias ck trim0 trim1 int1

* Next integrator's input resistor to 0.9 V and 1 pF on each output
Vnext next 0 pwl(0 0 10u 0.9)
Rnextp outp next 40k
Rnextn outn next 40k
Cloadp outp 0 1p
Cloadn outn 0 1p

* The kit's resistor body changes its value with the voltage across it; with ngspice's default
* truncation tolerance and 100 ns steps some runs of this deck jumped to states outside the
* rails, and with trtol 1 and steps of at most 50 ns none has
.options reltol = 1e-4 trtol = 1

.control
tran 50n 44u 0 50n uic
let od = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
let sense_vds = v(xint1.xcmfb.pc1) - v(xint1.xcmfb.ct1)
let cm_error = cm - v(xint1.xcmfb.vref)
meas tran od_high avg od from = 24u to = 26u
meas tran od_low avg od from = 42u to = 44u
meas tran ocm avg cm from = 42u to = 44u
meas tran ocm_error avg cm_error from = 42u to = 44u
meas tran vcmfb avg v(xint1.vcmfb) from = 42u to = 44u
meas tran sense_vds_high min sense_vds from = 24u to = 26u
meas tran sense_vds_low min sense_vds from = 42u to = 44u
let dc_gain = (od_high - od_low) / 0.02
echo "dc_gain = $&dc_gain"
echo "output_cm = $&ocm"
echo "output_cm_error = $&ocm_error"
echo "vcmfb = $&vcmfb"
echo "sense_vds_high = $&sense_vds_high"
echo "sense_vds_low = $&sense_vds_low"
.endc
.end
