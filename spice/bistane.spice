* Bistane: hold path, comparator and calibration logic

.subckt bistane vdd vss inp inn outp outn clk rst_n pd vref ibias cal_done
xpath vdd vss inp inn outp outn clk pd vref ibias cal_en half code0 code1 code2 code3 code4 code5 cmp th_path
xcmp vdd vss outp outn swap cmp decision comparator
xsar clk rst_n pd decision code0 code1 code2 code3 code4 code5 swap half cal_en cal_done vdd vss cal_sar
.ends
