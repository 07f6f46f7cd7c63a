TERAC chopper and trim gates: on-resistance over the channel voltage

* Expects .param vdd and the subcircuits tg_chin, tg_chfb, tg_chvg, tg_cha, tg_chb and tg_trim

* Supplies and phase
Vdd avdd 0 {vdd}
Vss avss 0 0

* One gate of each switch with 10 mV across it at the channel voltage
Vhigh high 0 0.905
Vlow low 0 0.895
Vchin high a1 0
Xchin a1 low avdd avss avdd avss tg_chin
Vchfb high a2 0
Xchfb a2 low avdd avss avdd avss tg_chfb
Vchvg high a3 0
Xchvg a3 low avdd avss avdd avss tg_chvg
Vcha high a4 0
Xcha a4 low avdd avss avdd avss tg_cha
Vchb high a5 0
Xchb a5 low avdd avss avdd avss tg_chb
Vtrim high a6 0
Xtrim a6 low avdd avss avdd avss tg_trim

.csparam vdd = {vdd}
.control
let v = 0.05
while v < vdd - 0.049
  alter vhigh dc = v + 0.005
  alter vlow dc = v - 0.005
  op
  let vch = v
  echo "vch = $&vch"
  let ron_chin = 0.01 / i(vchin)
  echo "ron_chin = $&ron_chin"
  let ron_chfb = 0.01 / i(vchfb)
  echo "ron_chfb = $&ron_chfb"
  let ron_chvg = 0.01 / i(vchvg)
  echo "ron_chvg = $&ron_chvg"
  let ron_cha = 0.01 / i(vcha)
  echo "ron_cha = $&ron_cha"
  let ron_chb = 0.01 / i(vchb)
  echo "ron_chb = $&ron_chb"
  let ron_trim = 0.01 / i(vtrim)
  echo "ron_trim = $&ron_trim"
  destroy
  setplot const
  let v = v + 0.05
end
.endc
.end
