* res_xhigh_po body noise

* ngspice turns the kit's voltage-dependent body into a B source, which has no noise.
* These wrappers replace the kit's and add the body's 4kT/R across each device.
* Include this file before the .lib line: ngspice keeps the first definition of a
* subcircuit and ignores a later one, so after the kit this file does nothing.

* Body noise
* The pair sits across r0 r1, outside the heads: a resistor of total^2/body there, with
* total the body and both heads, gives 4kT times the body of open-circuit noise voltage.
* Body and heads follow the kit's expressions without voltage coefficients, and like the
* kit's they ignore mult. The kit's heads drift with temperature and its body does not,
* so the shunt carries the drift of total^2 on a model, and the cancelling source is a B
* source with temper. A temper in a resistor's value would make it a B source too.
.subckt res_xhigh_po_body_noise r0 r1 w=1 l=1
.param width = {w-0.056+2*sw_polycd-0.0672*max(0.69-w,0)}
+ body = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/width}
+ heads = {2*188.2*sw_poly_head_res/(width+1.41)}
+ share = {heads/(body+heads)}
+ shunt = {(body+heads)*(body+heads)/body}
+ linear = {2*share*-4.3e-4}
+ square = {2*share*-1.3e-5+share*share*4.3e-4*4.3e-4}
rshunt r0 r1 shunt_resistor r={shunt}
bshunt r0 r1 i={-v(r0,r1)/(shunt*(1+linear*(temper-25)+square*(temper-25)*(temper-25)))}
.model shunt_resistor r tc1={linear} tc2={square} tnom=25
.ends res_xhigh_po_body_noise

* Width wrappers
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
xnoise r0 r1 res_xhigh_po_body_noise l=l w=0.35
.ends sky130_fd_pr__res_xhigh_po_0p35

.subckt sky130_fd_pr__res_xhigh_po_0p69 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.69 mult=mult
xnoise r0 r1 res_xhigh_po_body_noise l=l w=0.69
.ends sky130_fd_pr__res_xhigh_po_0p69

.subckt sky130_fd_pr__res_xhigh_po_1p41 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=1.41 mult=mult
xnoise r0 r1 res_xhigh_po_body_noise l=l w=1.41
.ends sky130_fd_pr__res_xhigh_po_1p41

.subckt sky130_fd_pr__res_xhigh_po_2p85 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=2.85 mult=mult
xnoise r0 r1 res_xhigh_po_body_noise l=l w=2.85
.ends sky130_fd_pr__res_xhigh_po_2p85

.subckt sky130_fd_pr__res_xhigh_po_5p73 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=5.73 mult=mult
xnoise r0 r1 res_xhigh_po_body_noise l=l w=5.73
.ends sky130_fd_pr__res_xhigh_po_5p73
