TERAC library arrays: device ratios at a fixed test current, and at one frequency for MiM devices

* Every resistor device is fed 2 uA at its _p end with its _n end and the substrate grounded.
* The 500 kOhm devices of res_rcmin then carry 1 V, the others 0.32 V or less.
.param itest = 2u

* res_ab_5k: a and b, ratio 1
Xab ab_a_p 0 ab_b_p 0 0 res_ab_5k
Iab_a 0 ab_a_p {itest}
Iab_b 0 ab_b_p {itest}

* res_int1_strings: rin, rcm and rfb of 4, 5 and 32 units
Xst st_rin_p 0 st_rcm_p 0 st_rfb_p 0 0 res_int1_strings
Ist_rin 0 st_rin_p {itest}
Ist_rcm 0 st_rcm_p {itest}
Ist_rfb 0 st_rfb_p {itest}

* res_pair_0p35 to res_pair_5p73: a and b, ratio 1
Xw1 w1_a_p 0 w1_b_p 0 0 res_pair_0p35
Iw1_a 0 w1_a_p {itest}
Iw1_b 0 w1_b_p {itest}
Xw2 w2_a_p 0 w2_b_p 0 0 res_pair_0p69
Iw2_a 0 w2_a_p {itest}
Iw2_b 0 w2_b_p {itest}
Xw3 w3_a_p 0 w3_b_p 0 0 res_pair_2p85
Iw3_a 0 w3_a_p {itest}
Iw3_b 0 w3_b_p {itest}
Xw4 w4_a_p 0 w4_b_p 0 0 res_pair_5p73
Iw4_a 0 w4_a_p {itest}
Iw4_b 0 w4_b_p {itest}

* res_rcmin: a and b, ratio 1, with its n-well ring on the supply
Xcm cm_a_p 0 cm_b_p 0 0 vdd res_rcmin
Icm_a 0 cm_a_p {itest}
Icm_b 0 cm_b_p {itest}

* res_least_0p35 and res_least_5p73: a and b, ratio 1, at the least body length
Xl1 l1_a_p 0 l1_b_p 0 0 res_least_0p35
Il1_a 0 l1_a_p {itest}
Il1_b 0 l1_b_p {itest}
Xl2 l2_a_p 0 l2_b_p 0 0 vdd res_least_5p73
Il2_a 0 l2_a_p {itest}
Il2_b 0 l2_b_p {itest}

* cap_pair_2 and cap_pair_16: a and b, ratio 1. Each device is measured in its own copy of
* the cell: 1 V AC on its top plate, its bottom plate held at 0 V by a source that reads the
* current, and the other device's plates and the dummies at ground.
Xc2a c2a_t c2a_b 0 0 0 cap_pair_2
Vc2a_t c2a_t 0 dc 0 ac 1
Vc2a_b c2a_b 0 dc 0
Xc2b 0 0 c2b_t c2b_b 0 cap_pair_2
Vc2b_t c2b_t 0 dc 0 ac 1
Vc2b_b c2b_b 0 dc 0
Xc16a c16a_t c16a_b 0 0 0 cap_pair_16
Vc16a_t c16a_t 0 dc 0 ac 1
Vc16a_b c16a_b 0 dc 0
Xc16b 0 0 c16b_t c16b_b 0 cap_pair_16
Vc16b_t c16b_t 0 dc 0 ac 1
Vc16b_b c16b_b 0 dc 0

Vsupply vdd 0 {vdd}

.control
op
let itest = @iab_a[dc]

* Ratio error of each device against the cell's reference, in percent
let e = 100 * (v(ab_b_p) / v(ab_a_p) - 1)
echo "ratio_err_pct = $&e"
let e = 100 * (v(st_rcm_p) / v(st_rin_p) / 1.25 - 1)
echo "ratio_err_pct = $&e"
let e = 100 * (v(st_rfb_p) / v(st_rin_p) / 8 - 1)
echo "ratio_err_pct = $&e"
foreach cell w1 w2 w3 w4 cm l1 l2
  let e = 100 * (v({$cell}_b_p) / v({$cell}_a_p) - 1)
  echo "ratio_err_pct = $&e"
end

* Reference values
let r = v(ab_a_p) / itest
echo "res_ab_5k_a_ohm = $&r"
let r = v(st_rin_p) / itest
echo "res_int1_strings_rin_ohm = $&r"

* MiM devices: the capacitance from the current out of the bottom plate at one frequency
ac lin 1 125k 125k
let w = 2 * pi * 125k
let ca = mag(i(vc2a_b)) / w
let cb = mag(i(vc2b_b)) / w
let e = 100 * (cb / ca - 1)
echo "ratio_err_pct = $&e"
let cf = ca * 1e15
echo "cap_pair_2_a_ff = $&cf"
let ca = mag(i(vc16a_b)) / w
let cb = mag(i(vc16b_b)) / w
let e = 100 * (cb / ca - 1)
echo "ratio_err_pct = $&e"
let cf = ca * 1e15
echo "cap_pair_16_a_ff = $&cf"
.endc
.end
