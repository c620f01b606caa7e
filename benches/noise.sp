noise estimate: .noise of the hold configuration and of the track network, combined
.include $ROOT/benches/fixture.spice

vdd vdd 0 {vdd}
vref vref_src 0 0.6 ac 0
xhold outp outn outp outn vdd 0 vref_src hold_network

.control
noise v(outp,outn) vref dec 20 1k 1g
setplot noise2
let hold = onoise_total
let hold_uv = sqrt(hold^2) * 1e6
echo "noise_hold_uv = $&hold_uv"
.endc
.end
