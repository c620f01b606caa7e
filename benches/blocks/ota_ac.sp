ota_ac: ota_fc with bias_gen, dc transfer with a bench common-mode loop

* supplies split so each block's current can be read
vdd_ota vdd_ota 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
iref vdd_bias ibias 10u
vpd pd 0 0

xbias vdd_bias 0 ibias pd vbp vbn vxr vyr bias_gen
xdut vdd_ota 0 ip im op om cmfb pd vbp vbn vxr vyr ota_fc

* summing node common mode in hold
vid vid 0 0
eip ip 0 vol='0.25 + v(vid)/2'
eim im 0 vol='0.25 - v(vid)/2'

* bench cm loop holds the outputs at vcmo while vid is swept
ecm cmfb 0 vol='v(vbn) + 20*((v(op)+v(om))/2 - 0.55)'

* converter load
xcl1 op 0 cap_cmim w=36e-6 l=36e-6 m=1
xcl2 om 0 cap_cmim w=36e-6 l=36e-6 m=1

.control
set num_threads=1
save op om vid vdd_ota#branch vdd_bias#branch @n.xdut.xmp1.nsg13_lv_pmos[gm] @n.xdut.xmp2.nsg13_lv_pmos[gm]
op
let gm1 = @n.xdut.xmp1.nsg13_lv_pmos[gm]
let ota = -vdd_ota#branch
let bias = -vdd_bias#branch
let gm_ms = gm1*1000
let ota_ua = ota*1e6
let bias_ua = bias*1e6
* block figures only: the ideal cm servo ecm and the vcvs inputs stand in for sc_cmfb and the
* hold network, so the datasheet takes its figures from the system benches
echo "gm_ms = $&gm_ms"
echo "ota_ua = $&ota_ua"
echo "bias_ua = $&bias_ua"

dc vid -4m 4m 4u
let vod = v(op) - v(om)
let again = abs(deriv(vod))
meas dc a0 find again when vod=0
meas dc ahi find again when vod=0.5
meas dc alo find again when vod=-0.5
* gain over the swing from the ideal cm servo above, not from sc_cmfb
if a0 > 0
  let gain_db = db(a0)
  echo "gain_db = $&gain_db"
end
if ahi > 0 and alo > 0
  let gain_swing_db = db(min(ahi, alo))
  echo "gain_swing_db = $&gain_swing_db"
end
.endc
.end
