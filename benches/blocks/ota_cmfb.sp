ota_cmfb: ota_fc, sc_cmfb and bias_gen in the closed hold loop, transient settling and ac loop probes

vdd_ota vdd_ota 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_clk vdd_clk 0 {vdd}
iref vdd_bias ibias 10u
vpd pd 0 0

xbias vdd_bias 0 ibias pd vbp vbn vxr vyr bias_gen
xdut vdd_ota 0 ip im op om cmfb_o pd vbp vbn vxr vyr ota_fc
xcmfb vdd_ota 0 op om vcmo cmfb_s phi phi_b vbn pd sc_cmfb

* vcmo from a high-impedance divider, decoupled
vcmo_src vcmo_src 0 0.55
rcmo vcmo_src vcmo 30k
xcdec vcmo 0 cap_cmim w=45e-6 l=45e-6 m=1

* phases: hold first, nine track phases, then a stretched hold
vclk clk 0 pwl(
+ 0 0 100n 0 100.08n {vdd} 200n {vdd}
+ 200.08n 0 300n 0 300.08n {vdd} 400n {vdd}
+ 400.08n 0 500n 0 500.08n {vdd} 600n {vdd}
+ 600.08n 0 700n 0 700.08n {vdd} 800n {vdd}
+ 800.08n 0 900n 0 900.08n {vdd} 1000n {vdd}
+ 1000.08n 0 1100n 0 1100.08n {vdd} 1200n {vdd}
+ 1200.08n 0 1300n 0 1300.08n {vdd} 1400n {vdd}
+ 1400.08n 0 1500n 0 1500.08n {vdd} 1600n {vdd}
+ 1600.08n 0 1700n 0 1700.08n {vdd} 1800n {vdd}
+ 1800.08n 0)
xi1p phi_b clk vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xi1n phi_b clk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xi2p phi phi_b vdd_clk vdd_clk sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xi2n phi phi_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* flip-around hold network: 2 pf from each summing node to the opposite output
* the series sources step the held value without changing the feedback factor
xcfp sp fp cap_cmim w=36.5e-6 l=36.5e-6 m=1
vsp fp om pwl(0 0 1605n 0 1605.1n -0.25 1805n -0.25 1805.1n 0.25)
xcfm sn fm cap_cmim w=36.5e-6 l=36.5e-6 m=1
vsm fm op pwl(0 0 1605n 0 1605.1n 0.25 1805n 0.25 1805.1n -0.25)
xcpp sp 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
xcpm sn 0 cap_cmim w=18.2e-6 l=18.2e-6 m=1
xclp op 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
xclm om 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1

* tian probes, dm at the ota inputs and cm at the cmfb pin, zero in the transient
vpp sp ip dc 0 ac 0
ipp 0 sp dc 0 ac 0
vpm sn im dc 0 ac 0
ipm 0 sn dc 0 ac 0
vpc cmfb_s cmfb_o dc 0 ac 0
ipc 0 cmfb_s dc 0 ac 0

* dc paths through 1 gohm, negligible at the loop crossovers and over the transient
* the cm servo aims 20 mV high, so the transient shows the sc loop pulling it back
vsum vsum 0 0.25
rsp sp vsum 1e9
rsn sn vsum 1e9
esrv srv 0 vol='v(vbn) + 0.2*tanh(20*((v(op)+v(om))/2 - 0.57))'
.nodeset v(cmfb_o)=0.3 v(cmfb_s)=0.3 v(op)=0.55 v(om)=0.55 v(xcmfb.rdy)=1
rcm srv cmfb_s 1e9

.control
set num_threads=1
save op om sp sn cmfb_s cmfb_o phi vpp#branch vpc#branch

* dm loop, voltage then current injection
* the probe formulas read the first run from its plot, so the ac runs must stay in this order
alter vpp acmag=1
alter vpm acmag=-1
ac dec 20 100k 3g
let vx = v(sp)
let ix = i(vpp)
alter vpp acmag=0
alter vpm acmag=0
alter ipp acmag=1
alter ipm acmag=-1
ac dec 20 100k 3g
let tdm = -1/(1-1/(2*(ac1.ix*v(sp)-ac1.vx*i(vpp))+ac1.vx+i(vpp)))
let pdm = 180 + 180/pi*cph(tdm)
meas ac dm_ugf when vdb(tdm)=0 cross=last
meas ac dm_pm find pdm when vdb(tdm)=0 cross=last
* block figures: a vcvs servo on cmfb through 1 gohm works beside sc_cmfb and ideal sources step
* the hold network, so the datasheet takes stability from the stability bench
if dm_ugf > 0
  let dm_pm_deg = dm_pm
  echo "dm_pm_deg = $&dm_pm_deg"
end
alter ipp acmag=0
alter ipm acmag=0

* cm loop
alter vpc acmag=1
ac dec 20 100k 3g
let vx = v(cmfb_s)
let ix = i(vpc)
alter vpc acmag=0
alter ipc acmag=1
ac dec 20 100k 3g
let tcm = -1/(1-1/(2*(ac3.ix*v(cmfb_s)-ac3.vx*i(vpc))+ac3.vx+i(vpc)))
let pcm = 180 + 180/pi*cph(tcm)
meas ac cm_ugf when vdb(tcm)=0 cross=last
meas ac cm_pm find pcm when vdb(tcm)=0 cross=last
if cm_ugf > 0
  let cm_pm_deg = cm_pm
  echo "cm_pm_deg = $&cm_pm_deg"
end
alter ipc acmag=0

tran 0.1n 2200n
let vod = v(op) - v(om)
let vcm = (v(op) + v(om))/2
meas tran vod_80 find vod at=1885n
meas tran vod_end find vod at=2200n
meas tran vcm_80 find vcm at=1885n
meas tran vod_pre find vod at=1800n

* same bench servo and ideal step sources, so the datasheet takes settling from the settle bench
if vod_80 > 0.4
  let settle_err_mv = abs(vod_80 - vod_end)*1000
  echo "settle_err_mv = $&settle_err_mv"
end
if vcm_80 > 0.3
  let cm_err_mv = abs(vcm_80 - 0.55)*1000
  echo "cm_err_mv = $&cm_err_mv"
end
.endc
.end
