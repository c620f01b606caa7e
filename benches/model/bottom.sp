model parameters: bottom-plate switch resistance, sampling capacitance and top-plate junction capacitance over the input in track, th_core alone
* an ideal 0.30 V source stands in for vcmi of ref_div, the phases are static in track

vdd vdd 0 {vdd}
vcmi vcmi 0 dc 0.3
vref vref 0 0.6
vbp bp 0 {vdd}
vflip flip 0 0
vflipb flip_b 0 {vdd}
vors ors 0 0
vorsb ors_b 0 {vdd}
vcal cal 0 0
vcalb cal_b 0 {vdd}

* top plates at 0.6 V, driven together in ac so that the capacitor current returns through vcmi
vxp xp 0 dc 0.6 ac 1
vxn xn 0 dc 0.6 ac 1
rop op 0 1g
rom om 0 1g

xdut vdd 0 xp xn sp sn op om vcmi vref bp flip flip_b ors ors_b cal cal_b th_core

* 10 uA differential test current into the summing nodes
isp 0 sp dc 10u
isn sn 0 dc 10u

.control
op
let rdiff = (v(sp) - v(sn)) / 10u
echo "bottom_diff_ohm = $&rdiff"
ac lin 1 1meg 1meg
let cs = abs(i(vcmi)) / 2 / (2 * pi * 1meg) / abs(v(xp) - v(sp))
let cs_f = real(cs)
echo "cs_f = $&cs_f"

* the rest of the top-plate current charges the junctions and wiring there, at eleven levels;
* each ac run opens a new plot, so the index is a shell variable
set k = 0
foreach level 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85
  alter vxp dc = $level
  alter vxn dc = $level
  ac lin 1 1meg 1meg
  let top = real(abs(i(vxp)) / (2 * pi * 1meg) - abs(i(vcmi)) / 2 / (2 * pi * 1meg))
  echo "top_v_$k = $level"
  echo "top_f_$k = $&top"
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
