loop gain in hold, differential and common mode, by double injection at the amplifier outputs, extracted switch core off on the top plates
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.6

* the extracted switch core sits off on xp and xn, with its inputs at 0.6 v through 200 ohm. Its
* phases are tied to the rails at their hold levels in place of clock_gen, and 1 gohm bench paths
* set the floating summing nodes and the core's kicked nodes for the operating point.
* the core's boost nodes have no dc path but junction leakage, which at -40 c leaves the operating
* point singular, so 1 tohm shunts on every node let gmin stepping converge
.option rshunt=1e12
vsrc src 0 0.6
rsp src inp 200
rsn src inn 200
xhold ota_op ota_om outp outn inp inn vdd 0 vref_src switched_hold_network

* probe: voltage in series from each amplifier output to its load, current into the load side
vip outp ota_op dc 0 ac 0
vin outn ota_om dc 0 ac 0
iip 0 outp dc 0 ac 0
iin 0 outn dc 0 ac 0

.control
* the sampling switches must be off in the operating point
op
let gate_p = v(xhold.xsw.g_p)
let gate_n = v(xhold.xsw.g_n)
echo "switch gates in hold: $&gate_p $&gate_n v"
if gate_p > 0.5 or gate_n > 0.5
  echo "error: a sampling switch is on in the operating point, no stability figure"
  quit 1
end
setplot const

* tv = -v(driver)/v(load) under voltage injection, ti = i(driver)/i(load) under current injection,
* t = (tv*ti - 1)/(tv + ti + 2); differential drives the two sides in opposite sign, common mode alike
foreach side -1 1
  let sign = $side
  if sign < 0
    set mode = dm
  else
    set mode = cm
  end
  alter vip ac = 1
  alter vin ac = sign
  alter iip ac = 0
  alter iin ac = 0
  ac dec 40 10 10g
  let tv = -v(ota_op)/v(outp)
  set voltage_plot = $curplot
  alter vip ac = 0
  alter vin ac = 0
  alter iip ac = 1
  alter iin ac = sign
  ac dec 40 10 10g
  let ti = i(vip)/(1 - i(vip))
  let tvs = {$voltage_plot}.tv
  let t = (tvs*ti - 1)/(tvs + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac gain_low find tdb at=1k
  meas ac unity when tdb=0 fall=1
  meas ac phase find tph when tdb=0 fall=1
  let pm = 180 + phase
  let unity_mhz = unity/1e6
  echo "{$mode}_pm_deg = $&pm"
  echo "{$mode}_unity_mhz = $&unity_mhz"
  echo "{$mode}_loop_db = $&gain_low"
end

.endc
.end
