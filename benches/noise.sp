noise estimate: .noise of the track network (sampled onto cs) and of the hold configuration, combined
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.6 ac 0
xhold outp outn outp outn vdd 0 vref_src hold_network

* track: 0.6 v common mode through 200 ohm, the charge on cs is (xp - sp) - (xn - sn)
vin vin 0 0.6 ac 0
rsp vin inp 200
rsn vin inn 200
xtrack inp inn xp xn sp sn vdd 0 vref_src track_network
esample sample 0 vol='(v(xp)-v(sp))-(v(xn)-v(sn))'

.control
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
