TERAC compiled arrays: side against side at codes 1 to 3 of every compiled array
* benches/compiled_arrays.sh runs this deck after the arrays bench, on the models and extracted
* cells of that run, so that neither deck solves both sets of cells in one matrix
.options klu
.param itest = 2u
Vph ph 0 {vdd}
* Compiled arrays at codes 1 to 3, one copy of each at each code, its segment controls tied for
* that code, at the common modes and measured as in the arrays bench
Xc11 c11_pt c11_pb c11_nt c11_nb vhold ph 0 0 ph 0 ph 0 ph c1_trim
Vc11_pt c11_pt 0 dc 1.1 ac 1
Vc11_pb c11_pb 0 dc 0.9
Vc11_nt c11_nt 0 dc 1.1 ac 1
Vc11_nb c11_nb 0 dc 0.9
Xc12 c12_pt c12_pb c12_nt c12_nb vhold ph 0 ph 0 0 ph 0 ph c1_trim
Vc12_pt c12_pt 0 dc 1.1 ac 1
Vc12_pb c12_pb 0 dc 0.9
Vc12_nt c12_nt 0 dc 1.1 ac 1
Vc12_nb c12_nb 0 dc 0.9
Xc13 c13_pt c13_pb c13_nt c13_nb vhold ph 0 ph 0 ph 0 0 ph c1_trim
Vc13_pt c13_pt 0 dc 1.1 ac 1
Vc13_pb c13_pb 0 dc 0.9
Vc13_nt c13_nt 0 dc 1.1 ac 1
Vc13_nb c13_nb 0 dc 0.9
Xcsm1 csm1_at csm1_ab csm1_bt csm1_bb vhold ph 0 0 ph 0 ph cap_trim_small
Vcsm1_at csm1_at 0 dc 1.1 ac 1
Vcsm1_ab csm1_ab 0 dc 0.9
Vcsm1_bt csm1_bt 0 dc 1.1 ac 1
Vcsm1_bb csm1_bb 0 dc 0.9
Xcsm2 csm2_at csm2_ab csm2_bt csm2_bb vhold 0 ph ph 0 0 ph cap_trim_small
Vcsm2_at csm2_at 0 dc 1.1 ac 1
Vcsm2_ab csm2_ab 0 dc 0.9
Vcsm2_bt csm2_bt 0 dc 1.1 ac 1
Vcsm2_bb csm2_bb 0 dc 0.9
Xcsm3 csm3_at csm3_ab csm3_bt csm3_bb vhold ph 0 ph 0 0 ph cap_trim_small
Vcsm3_at csm3_at 0 dc 1.1 ac 1
Vcsm3_ab csm3_ab 0 dc 0.9
Vcsm3_bt csm3_bt 0 dc 1.1 ac 1
Vcsm3_bb csm3_bb 0 dc 0.9
Xcmd1 cmd1_at cmd1_ab cmd1_bt cmd1_bb vhold ph 0 0 ph 0 ph cap_trim_medium
Vcmd1_at cmd1_at 0 dc 1.1 ac 1
Vcmd1_ab cmd1_ab 0 dc 0.9
Vcmd1_bt cmd1_bt 0 dc 1.1 ac 1
Vcmd1_bb cmd1_bb 0 dc 0.9
Xcmd2 cmd2_at cmd2_ab cmd2_bt cmd2_bb vhold 0 ph ph 0 0 ph cap_trim_medium
Vcmd2_at cmd2_at 0 dc 1.1 ac 1
Vcmd2_ab cmd2_ab 0 dc 0.9
Vcmd2_bt cmd2_bt 0 dc 1.1 ac 1
Vcmd2_bb cmd2_bb 0 dc 0.9
Xcmd3 cmd3_at cmd3_ab cmd3_bt cmd3_bb vhold ph 0 ph 0 0 ph cap_trim_medium
Vcmd3_at cmd3_at 0 dc 1.1 ac 1
Vcmd3_ab cmd3_ab 0 dc 0.9
Vcmd3_bt cmd3_bt 0 dc 1.1 ac 1
Vcmd3_bb cmd3_bb 0 dc 0.9
Xclg1 clg1_at clg1_ab clg1_bt clg1_bb vhold ph 0 0 ph 0 ph cap_trim_large
Vclg1_at clg1_at 0 dc 1.1 ac 1
Vclg1_ab clg1_ab 0 dc 0.9
Vclg1_bt clg1_bt 0 dc 1.1 ac 1
Vclg1_bb clg1_bb 0 dc 0.9
Xclg2 clg2_at clg2_ab clg2_bt clg2_bb vhold 0 ph ph 0 0 ph cap_trim_large
Vclg2_at clg2_at 0 dc 1.1 ac 1
Vclg2_ab clg2_ab 0 dc 0.9
Vclg2_bt clg2_bt 0 dc 1.1 ac 1
Vclg2_bb clg2_bb 0 dc 0.9
Xclg3 clg3_at clg3_ab clg3_bt clg3_bb vhold ph 0 ph 0 0 ph cap_trim_large
Vclg3_at clg3_at 0 dc 1.1 ac 1
Vclg3_ab clg3_ab 0 dc 0.9
Vclg3_bt clg3_bt 0 dc 1.1 ac 1
Vclg3_bb clg3_bb 0 dc 0.9
Xrs1 rs1_a vcm_res rs1_b vcm_res ph 0 0 ph 0 ph res_trim_small
Irs1_a 0 rs1_a {itest}
Irs1_b 0 rs1_b {itest}
Xrs2 rs2_a vcm_res rs2_b vcm_res 0 ph ph 0 0 ph res_trim_small
Irs2_a 0 rs2_a {itest}
Irs2_b 0 rs2_b {itest}
Xrs3 rs3_a vcm_res rs3_b vcm_res ph 0 ph 0 0 ph res_trim_small
Irs3_a 0 rs3_a {itest}
Irs3_b 0 rs3_b {itest}
Xrm1 rm1_a vcm_res rm1_b vcm_res ph 0 0 ph 0 ph res_trim_medium
Irm1_a 0 rm1_a {itest}
Irm1_b 0 rm1_b {itest}
Xrm2 rm2_a vcm_res rm2_b vcm_res 0 ph ph 0 0 ph res_trim_medium
Irm2_a 0 rm2_a {itest}
Irm2_b 0 rm2_b {itest}
Xrm3 rm3_a vcm_res rm3_b vcm_res ph 0 ph 0 0 ph res_trim_medium
Irm3_a 0 rm3_a {itest}
Irm3_b 0 rm3_b {itest}
Xrl1 rl1_a vcm_res rl1_b vcm_res ph 0 0 ph 0 ph res_trim_large
Irl1_a 0 rl1_a {itest}
Irl1_b 0 rl1_b {itest}
Xrl2 rl2_a vcm_res rl2_b vcm_res 0 ph ph 0 0 ph res_trim_large
Irl2_a 0 rl2_a {itest}
Irl2_b 0 rl2_b {itest}
Xrl3 rl3_a vcm_res rl3_b vcm_res ph 0 ph 0 0 ph res_trim_large
Irl3_a 0 rl3_a {itest}
Irl3_b 0 rl3_b {itest}

Vhold vhold 0 1.1
Vcm_res vcm_res 0 0.9

Vsupply vdd 0 {vdd}

.control
op
* Compiled resistor arrays: side b against side a at each code
foreach r rs1 rs2 rs3 rm1 rm2 rm3 rl1 rl2 rl3
  let e = 100 * ((v({$r}_b) - v(vcm_res)) / (v({$r}_a) - v(vcm_res)) - 1)
  echo "ratio_err_pct = $&e"
end


ac lin 1 125k 125k
let w = 2 * pi * 125k
* Compiled MiM arrays: the second side against the first at each code
foreach c c11 c12 c13
  let e = 100 * (mag(i(v{$c}_nb)) / mag(i(v{$c}_pb)) - 1)
  echo "ratio_err_pct = $&e"
end
foreach c csm1 csm2 csm3 cmd1 cmd2 cmd3 clg1 clg2 clg3
  let e = 100 * (mag(i(v{$c}_bb)) / mag(i(v{$c}_ab)) - 1)
  echo "ratio_err_pct = $&e"
end
let cf = 1e15 * mag(i(vc13_pb)) / w
echo "c1_trim_code3_ff = $&cf"
.endc
.end
