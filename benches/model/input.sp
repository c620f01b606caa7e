model parameters: current that the switch core's input draws beyond its sampling capacitor while the input ramps, rising and falling, switch_core driven by clock_gen
.include $ROOT/benches/fixture.spice

* supply up from 0 with pd high, pd released at 0.55 us
vdd vdd 0 pwl(0 0 0.5u {vdd})
vclk clk_in 0 pulse(0 {vdd} 0 100p 100p 99.9n 200n)
vpd pd_in 0 pwl(0 {vdd} 0.55u {vdd} 0.5501u 0)
vcal cal_en 0 0
vcmp cmp 0 0
xbuf clk_in clk vdd 0 drive_clock
xpd pd_in pd vdd 0 drive_logic
xclk vdd 0 clk pd cal_en bp bp_b flip flip_b ors ors_b cal cal_b dacs cmp
+ release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b clock_gen
xsw vdd 0 inp inn xp xn release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b switch_core

* sampling capacitors to ground through ammeters, so that what the switch core keeps is the
* source current less the capacitor current
xcp xp cpl cap_cmim w=36.5e-6 l=36.5e-6 m=1
xcn xn cnl cap_cmim w=36.5e-6 l=36.5e-6 m=1
vcp cpl 0 0
vcn cnl 0 0

* tracks of cycles 6 to 14: inp ramps up at 4 mV/ns from 65 to 105 ns into track and reaches
* 0.40 to 0.80 V 99 ns into track, before the bottom plates open; cycles 15 to 23 ramp down to
* the same levels; inn mirrors inp about 0.6 V; each start level is set in the hold before
vsp sp 0 pwl(0 0 500n 0.6 1150n 0.6 1150.1n 0.264 1265n 0.264 1305n 0.424 1350n 0.424 1350.1n 0.314
+ 1465n 0.314 1505n 0.474 1550n 0.474 1550.1n 0.364 1665n 0.364 1705n 0.524 1750n 0.524
+ 1750.1n 0.414 1865n 0.414 1905n 0.574 1950n 0.574 1950.1n 0.464 2065n 0.464 2105n 0.624
+ 2150n 0.624 2150.1n 0.514 2265n 0.514 2305n 0.674 2350n 0.674 2350.1n 0.564 2465n 0.564
+ 2505n 0.724 2550n 0.724 2550.1n 0.614 2665n 0.614 2705n 0.774 2750n 0.774 2750.1n 0.664
+ 2865n 0.664 2905n 0.824 2950n 0.824 2950.1n 0.536 3065n 0.536 3105n 0.376 3150n 0.376
+ 3150.1n 0.586 3265n 0.586 3305n 0.426 3350n 0.426 3350.1n 0.636 3465n 0.636 3505n 0.476
+ 3550n 0.476 3550.1n 0.686 3665n 0.686 3705n 0.526 3750n 0.526 3750.1n 0.736 3865n 0.736
+ 3905n 0.576 3950n 0.576 3950.1n 0.786 4065n 0.786 4105n 0.626 4150n 0.626 4150.1n 0.836
+ 4265n 0.836 4305n 0.676 4350n 0.676 4350.1n 0.886 4465n 0.886 4505n 0.726 4550n 0.726
+ 4550.1n 0.936 4665n 0.936 4705n 0.776)
bsn sn 0 v = time < 500n ? v(sp) : 1.2 - v(sp)
rsp sp inp 200
rsn sn inn 200

.save v(sp) v(sn) v(inp) v(inn) i(vcp) i(vcn) v(vdd) v(xsw.g_p) v(xsw.g_n) v(xsw.pa_p) v(xsw.pb_p)
+ v(xsw.pa_n) v(xsw.pb_n)

.control
tran 0.1n 4800n 0 1n uic
let k = 0
while k < 18
  let t = (6 + k) * 200n + 99n
  let ta = t - 1n
  let tb = t + 1n
  meas tran lp find v(inp) at=t
  meas tran sp0 find v(sp) at=t
  meas tran cp0 find i(vcp) at=t
  meas tran spa find v(sp) at=ta
  meas tran spb find v(sp) at=tb
  meas tran ln find v(inn) at=t
  meas tran sn0 find v(sn) at=t
  meas tran cn0 find i(vcn) at=t
  meas tran sna find v(sn) at=ta
  meas tran snb find v(sn) at=tb
  let kp = (sp0 - lp) / 200 - cp0
  let kn = (sn0 - ln) / 200 - cn0
  let dp = (spb - spa) / 2n
  let dn = (snb - sna) / 2n
  echo "input_p_$&k = $&lp"
  echo "input_n_$&k = $&ln"
  echo "kept_p_$&k = $&kp"
  echo "kept_n_$&k = $&kn"
  echo "slope_p_$&k = $&dp"
  echo "slope_n_$&k = $&dn"
  let k = k + 1
end

* the gate's rise: the latest time into track, over every track and both sides, at which the
* gate comes within 20 mV of its level 40 ns into track
let rise = 0
let k = 0
while k < 18
  let ts = (6 + k) * 200n
  let t = ts + 40n
  meas tran gp find v(xsw.g_p) at=t
  meas tran gn find v(xsw.g_n) at=t
  let gp = gp - 0.02
  let gn = gn - 0.02
  meas tran tp when v(xsw.g_p)=$&gp rise=1 td=$&ts
  meas tran tn when v(xsw.g_n)=$&gn rise=1 td=$&ts
  let tp = tp - ts
  let tn = tn - ts
  if tp > rise
    let rise = tp
  end
  if tn > rise
    let rise = tn
  end
  let k = k + 1
end
echo "kick_time = $&rise"

* the gate and the p nodes of both branches above vdd once the gate has risen, the input still
* flat (the idle branch's node is the higher of the two)
let k = 0
while k < 18
  let t = (6 + k) * 200n + rise
  meas tran supply find v(vdd) at=t
  meas tran lp find v(inp) at=t
  meas tran ln find v(inn) at=t
  meas tran gp find v(xsw.g_p) at=t
  meas tran gn find v(xsw.g_n) at=t
  meas tran ap find v(xsw.pa_p) at=t
  meas tran bp find v(xsw.pb_p) at=t
  meas tran an find v(xsw.pa_n) at=t
  meas tran bn find v(xsw.pb_n) at=t
  let gpv = gp - supply
  let gnv = gn - supply
  let apv = ap - supply
  let bpv = bp - supply
  let anv = an - supply
  let bnv = bn - supply
  echo "start_p_$&k = $&lp"
  echo "start_n_$&k = $&ln"
  echo "gate_p_$&k = $&gpv"
  echo "gate_n_$&k = $&gnv"
  echo "node_a_p_$&k = $&apv"
  echo "node_b_p_$&k = $&bpv"
  echo "node_a_n_$&k = $&anv"
  echo "node_b_n_$&k = $&bnv"
  let k = k + 1
end
.endc
.end
