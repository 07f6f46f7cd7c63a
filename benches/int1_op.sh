#!/usr/bin/env bash
# int1 operating point at every corner and virtual-ground level
#
# Runs views/int1.spice with ck held at the corners of signoff/int1.limits.toml, with vcmref
# at 1.04, 1.10 and 1.16 V (the CM regulator puts the virtual ground there), and prints one
# markdown row per run: the input pair's drain-source voltage and gds/gm, the first-stage
# load's margin (source-drain voltage over its saturation voltage) and gds/gm, CHB's
# on-resistance at the first-stage output level, and the common-mode feedback's state: the
# outputs' common mode, the load gates (vcmfb) and the drain-source voltage of the sensing device
# on the output side. A failed run or a missing figure fails.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/int1_op}
mkdir -p "$work"

# Corners of the limits file and their model includes
. "$root/benches/int1_corners.sh"
corners=$(int1_corners "$root/signoff/int1.limits.toml")

chb='@m.xdut.xota.xchb'
echo "| Corner | Virtual ground (V) | Input pair VDS (mV) | Input pair gds/gm | Load VSD over Vdsat | Load gds/gm | First-stage output (V) | CHB on-resistance (Ω) | Output common mode (V) | vcmfb (V) | CMFB sensing VDS (mV) |"
echo "|---|---|---|---|---|---|---|---|---|---|---|"
while read -r name process vdd temp res cap; do
  for vg in 1.04 1.10 1.16; do
    deck=$work/${name}_$vg.sp
    {
      echo "int1 operating point at $name, virtual ground $vg V"
      int1_models "$name" "$process" "$vdd" "$temp" "$res" "$cap"
      echo ".include $root/views/int1.spice"
      cat <<DECK
Vavdd avdd 0 {vdd}
Vcmref vcmref 0 $vg
Ibias avdd ibias 10u
Vinp inp 0 0.9
Vinn inn 0 0.9
Vck ck 0 0
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Xdut avdd 0 inp inn outn outp outp outn vcmref ibias ck trim0 trim1 int1
Vnext next 0 0.9
Rnextp outp next 40k
Rnextn outn next 40k
Cloadp outp 0 1p
Cloadn outn 0 1p
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.vgp)=$vg v(xdut.vgn)=$vg v(xdut.sp)=$vg v(xdut.sn)=$vg v(xdut.cms)=$vg v(xdut.cmo)=1.35 v(xdut.d1p)={vdd-0.6} v(xdut.d1n)={vdd-0.6} v(xdut.m1p)={vdd-0.6} v(xdut.m1n)={vdd-0.6} v(xdut.vcmfb)=0.55 v(xdut.vbn)=0.75 v(ibias)=0.7 v(xdut.xota.tail)=0.45
.control
* Operating point, then with 1 Tohm from every node to ground, then by a transient from zero,
* while it fails the check
op
let bad = (abs(v(outp)-v(outn)) gt 0.1) + (abs(v(xdut.vgp)-$vg) gt 0.1) + (-i(Vavdd) gt 1e-3) + (abs(v(outp)+v(outn)-v(avdd)) gt 0.5) + (v(xdut.d1p) gt v(avdd)-0.15)
if bad gt 0
  option rshunt=1e12
  op
  let bad = (abs(v(outp)-v(outn)) gt 0.1) + (abs(v(xdut.vgp)-$vg) gt 0.1) + (-i(Vavdd) gt 1e-3) + (abs(v(outp)+v(outn)-v(avdd)) gt 0.5) + (v(xdut.d1p) gt v(avdd)-0.15)
end
if bad gt 0
  optran 1 0 1 100n 10u 0
  op
  let bad = (abs(v(outp)-v(outn)) gt 0.1) + (abs(v(xdut.vgp)-$vg) gt 0.1) + (-i(Vavdd) gt 1e-3) + (abs(v(outp)+v(outn)-v(avdd)) gt 0.5) + (v(xdut.d1p) gt v(avdd)-0.15)
end
if bad gt 0
  echo "op = no sane operating point"
  quit 1
end
let vds = v(xdut.d1p)-v(xdut.xota.tail)
let pair = @m.xdut.xota.xinput.xa.msky130_fd_pr__nfet_01v8[gds]/@m.xdut.xota.xinput.xa.msky130_fd_pr__nfet_01v8[gm]
let vsd = v(avdd)-v(xdut.d1p)
let load_margin = vsd/abs(@m.xdut.xota.xload.xa.msky130_fd_pr__pfet_01v8[vdsat])
let load = @m.xdut.xota.xload.xa.msky130_fd_pr__pfet_01v8[gds]/@m.xdut.xota.xload.xa.msky130_fd_pr__pfet_01v8[gm]
let g1 = $chb.xax_n.msky130_fd_pr__nfet_01v8_lvt[gds]+$chb.xax_p.msky130_fd_pr__pfet_01v8_lvt[gds]
let g2 = $chb.xay_n.msky130_fd_pr__nfet_01v8_lvt[gds]+$chb.xay_p.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron = 1/max(g1, g2)
let d1 = v(xdut.d1p)
let ocm = (v(outp)+v(outn))/2
let vcmfb = v(xdut.vcmfb)
let sense = v(xdut.xcmfb.pc1)-v(xdut.xcmfb.ct1)
echo "row = $name $vg \$&vds \$&pair \$&load_margin \$&load \$&d1 \$&ron \$&ocm \$&vcmfb \$&sense"
.endc
.end
DECK
    } > "$deck"
    if ! (cd "$work" && ngspice -b "$deck" > "${deck%.sp}.log" 2>&1); then
      echo "int1_op: ngspice failed at $name $vg; see ${deck%.sp}.log" >&2
      exit 1
    fi
    line=$(grep -E '^row = ' "${deck%.sp}.log" || true)
    [ -n "$line" ] || { echo "int1_op: no figures at $name $vg; see ${deck%.sp}.log" >&2; exit 1; }
    set -- $line
    awk -v n="$3" -v g="$4" -v vds="$5" -v pr="$6" -v lm="$7" -v ld="$8" -v d1="$9" -v r="${10}" \
      -v cm="${11}" -v vc="${12}" -v sv="${13}" \
      'BEGIN { printf "| %s | %s | %.0f | %.3f | %.2f | %.3f | %.3f | %.0f | %.3f | %.3f | %.0f |\n", n, g, vds*1000, pr, lm, ld, d1, r, cm, vc, sv*1000 }'
  done
done <<< "$corners"
