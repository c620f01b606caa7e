* hold path: switches, sampling capacitors, amplifier, common-mode loop, trim DAC, references and phases

.subckt th_path vdd vss inp inn outp outn clk pd vref ibias cal_en half c0 c1 c2 c3 c4 c5 cmp
xref vdd vss vref pd vcmi vcmo dac_lo dac_hi ref_div
xbias vdd vss ibias pd vbp vbn vxr vyr bias_gen
xclk vdd vss clk pd cal_en bp bp_b flip flip_b ors ors_b cal cal_b dacs cmp release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b clock_gen
xsw vdd vss inp inn xp xn release kick transfer_a transfer_b down_a down_b up_a up_b select_a select_b switch_core
xcore vdd vss xp xn sp sn outp outn vcmi vref bp flip flip_b ors ors_b cal cal_b th_core

* sp feeds the inverting input, so xp and outp close a negative loop through the flip switch
xota vdd vss sn sp outp outn cmfb pd vbp vbn vxr vyr ota_fc
xcmfb vdd vss outp outn vcmo cmfb bp bp_b vbn pd sc_cmfb
xdac vdd vss sp sn c0 c1 c2 c3 c4 c5 half dacs dac_lo dac_hi trim_dac

* wire loads of the long nets
xw1 vcmi vss cparasitic c=20f
xw2 vcmo vss cparasitic c=10f
xw3 outp vss cparasitic c=30f
xw4 outn vss cparasitic c=30f
xw5 vref vss cparasitic c=20f
.ends
