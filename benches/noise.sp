noise estimate: .noise of the track network (sampled onto cs) and of the hold configuration, combined, with stand-ins for the switch core
.include $ROOT/benches/fixture.spice

* stand-ins: in track each input switch is a schematic 60/0.13 um nmos with its gate at
* vdd + 0.9*vin from a vcvs (track_network), because an operating point cannot hold the boost
* charge of the switch core. In hold no switch core sits on the top plates, and vcvs-driven
* 1 gohm bench paths set the floating nodes.

vdd vdd 0 {vdd}
vref vref_src 0 0.6 ac 0
xhold outp outn outp outn vdd 0 vref_src hold_network

* track: 0.6 v common mode through 200 ohm
* the held output follows the whole charge on the summing node, cs*(xp - sp) - cp*sp per side,
* so the sample is taken as (xp - sp) - ratio*sp with ratio = cp/cs from the network below
vin vin 0 0.6 ac 0
rsp vin inp 200
rsn vin inn 200
xtrack inp inn xp xn sp sn vdd 0 vref_src track_network
vratio ratio 0 0
bsample sample 0 v=(v(xp)-v(sp))-(v(xn)-v(sn))-v(ratio)*(v(sp)-v(sn))

* cp/cs at the sampling instant: bottom-plate switches open, flip switches still open,
* top plates driven differentially, so v(xs,xsn)/v(ss,ssn) = 1 + cp/cs
vxs xs 0 0.6 ac 0.5
vxsn xsn 0 0.6 ac 0.5 180
xratio oa ob oa ob xs xsn ss ssn vdd 0 vref_src 0 0 vdd vdd 0 0 vdd 0 path_network

.control
ac lin 1 1meg 1meg
let divider = v(xs,xsn)/v(ss,ssn)
let cp_ratio = real(divider) - 1
let cp_phase = 180/pi*cph(divider)
echo "noise_cp_ratio = $&cp_ratio"
echo "cp ratio phase at 1 mhz: $&cp_phase deg"
if cp_ratio < 0.02 or cp_ratio > 1
  echo "error: summing-node ratio out of range, no noise figure"
  quit 1
end
alter vratio dc = cp_ratio

noise v(outp,outn) vref dec 20 1k 1g
echo "plot after hold noise: $curplot"
let hold_uv = onoise_total * 1e6
set hold_plot = $curplot
noise v(sample) vin dec 20 1k 1g
echo "plot after track noise: $curplot"
let track_uv = onoise_total * 1e6
let hold_uv = {$hold_plot}.hold_uv
let noise_uv = sqrt(track_uv^2 + hold_uv^2)
echo "noise_hold_uv = $&hold_uv"
echo "noise_track_uv = $&track_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
