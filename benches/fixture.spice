* bench surroundings of the track-and-hold: source impedances, clock buffers, reference, bias and converter load

.subckt drive_clock clk_in clk vdd vss
xb1 clk_mid clk_in vdd vss sg13g2_buf_1
xb2 clk clk_mid vdd vss sg13g2_buf_4
.ends

.subckt converter_load outp outn vss
xcp outp vss cap_cmim w=36.4e-6 l=36.4e-6 m=1
xcn outn vss cap_cmim w=36.4e-6 l=36.4e-6 m=1
.ends

.subckt drive_logic in out vdd vss
xb out in vdd vss sg13g2_buf_1
.ends

.subckt th_bench vinp vinn clk_in pd_in cal_en_in c0 c1 c2 c3 c4 c5 outp outn cmp vdd vss vref_src
rsp vinp inp 200
rsn vinn inn 200
rref vref_src vref 100
* the reference current source has 0.1 V of compliance, so it cannot lift ibias above vdd
bibias vdd ibias i = 10u * min(1, max(0, v(vdd, ibias) / 0.1))
xclk clk_in clk vdd vss drive_clock
xpd pd_in pd vdd vss drive_logic
xcal cal_en_in cal_en vdd vss drive_logic
xdut vdd vss inp inn outp outn clk pd vref ibias cal_en cal_en c0 c1 c2 c3 c4 c5 cmp th_path
xload outp outn vss converter_load
.ends

.subckt bistane_bench vinp vinn clk_in pd_in rst_n_in outp outn cal_done vdd vss vref_src
rsp vinp inp 200
rsn vinn inn 200
rref vref_src vref 100
bibias vdd ibias i = 10u * min(1, max(0, v(vdd, ibias) / 0.1))
xclk clk_in clk vdd vss drive_clock
xpd pd_in pd vdd vss drive_logic
xrst rst_n_in rst_n vdd vss drive_logic
xdut vdd vss inp inn outp outn clk rst_n pd vref ibias cal_done bistane
xload outp outn vss converter_load
.ends

* path with static phases, for .ac and .noise, code 32
* the sampled charge and the cmfb capacitor charge have no dc path in the circuit, so noiseless
* 1 gohm bench paths set them: each summing node 0.3 v below its output, cmfb by a slow servo
.subckt path_network ota_op ota_om outp outn xp xn sp sn vdd vss vref_src bp flip flip_b ors ors_b dacs phi phi_b
rref vref_src vref 100
ibias vdd ibias 10u
xref vdd vss vref vss vcmi vcmo dac_lo dac_hi ref_div
xbias vdd vss ibias vss vbp vbn vxr vyr bias_gen
xota vdd vss sn sp ota_op ota_om cmfb vss vbp vbn vxr vyr ota_fc
xcmfb vdd vss outp outn vcmo cmfb phi phi_b vbn vss sc_cmfb
xcore vdd vss xp xn sp sn outp outn vcmi vref bp flip flip_b ors ors_b vss vdd th_core
xdac vdd vss sp sn vss vss vss vss vss vdd vss dacs dac_lo dac_hi trim_dac
xload outp outn vss converter_load
efixp fixp 0 vol='v(outp)-0.3'
rfixp fixp sp 1e9 noisy=0
efixn fixn 0 vol='v(outn)-0.3'
rfixn fixn sn 1e9 noisy=0
efixc fixc 0 vol='v(vbn)+20*((v(outp)+v(outn))/2-v(vcmo))'
rfixc fixc cmfb 1e9 noisy=0
.ends

.subckt hold_network ota_op ota_om outp outn vdd vss vref_src
xpath ota_op ota_om outp outn xp xn sp sn vdd vss vref_src vss vdd vss vss vdd vdd vss vdd path_network
.ends

* hold with the switch core off on the top plates, its phases tied at their hold levels after
* branch a served (kick, transfer and up low, release and down high, select_b high)
* an operating point cannot hold the kicked charge either, so noiseless 1 gohm bench paths set
* the hold levels of the node table: g at its released 0.4 v, q at 0.1 v, and the transfer
* gates p and tie gates j at vdd
.subckt switched_hold_network ota_op ota_om outp outn inp inn vdd vss vref_src
xpath ota_op ota_om outp outn xp xn sp sn vdd vss vref_src vss vdd vss vss vdd vdd vss vdd path_network
xsw vdd vss inp inn xp xn vdd vss vss vss vdd vdd vss vss vss vdd switch_core
vreleased released 0 0.4
vkicked kicked 0 0.1
rgp released xsw.g_p 1e9 noisy=0
rgn released xsw.g_n 1e9 noisy=0
rqp kicked xsw.q_p 1e9 noisy=0
rqn kicked xsw.q_n 1e9 noisy=0
rpap vdd xsw.pa_p 1e9 noisy=0
rpan vdd xsw.pa_n 1e9 noisy=0
rpbp vdd xsw.pb_p 1e9 noisy=0
rpbn vdd xsw.pb_n 1e9 noisy=0
rjap vdd xsw.ja_p 1e9 noisy=0
rjan vdd xsw.ja_n 1e9 noisy=0
rjbp vdd xsw.jb_p 1e9 noisy=0
rjbn vdd xsw.jb_n 1e9 noisy=0
.ends

* track: a dc operating point cannot hold the boost charge, so each input switch is its sampling
* nmos (60/0.13 um, as in switch_core) with the gate held at vdd + k*vin by a bench source, k = 0.9
.subckt track_network inp inn xp xn sp sn vdd vss vref_src
xpath outp outn outp outn xp xn sp sn vdd vss vref_src vdd vss vdd vdd vss vss vdd vss path_network
egate gate 0 vol='v(vdd)+0.9*(v(inp)+v(inn))/2'
xswp inp gate xp vss sg13_lv_nmos w=60u l=0.13u ng=12 m=1
xswn inn gate xn vss sg13_lv_nmos w=60u l=0.13u ng=12 m=1
.ends
