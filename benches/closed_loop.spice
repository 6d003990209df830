* testbench around inucap_core for the closed-loop decks: supply ramp, clock, reset and the logic in d_cosim

* supplies ramp together, bias follows avdd
vavdd avdd_src 0 pwl(0 0 {ramp_end} {vdd})
ravdd avdd_src avdd 0.5
vvref vref_src 0 pwl(0 0 {ramp_end} {vref})
rvref vref_src vref 0.5
vpvdd pvdd_src 0 pwl(0 0 {ramp_end} {pvdd})
rpvdd pvdd_src pvdd 1
iccca avdd ib_ccca 10u
rccca avdd ib_ccca 10meg
iint avdd ib_int 10u
rint avdd ib_int 10meg

* reset with a real edge; mclk runs inside the logic's d_cosim wrapper
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + edge} {vdd})
rrst rst_src rst_a 50
crst rst_a 0 5f

* logic in d_cosim; one threshold, because an unknown state between two reads as a second edge
aadc [rst_a cmp_out] [rst_n cmp_d] to_digital
.model to_digital adc_bridge in_low = 0.9 in_high = 0.9 rise_delay = 1e-12 fall_delay = 1e-12
alogic [rst_n cmp_d]
+ [d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+  d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+  d_chop d_och_a d_och_b d_sum_reset d_va_reset d_cal_en d_ramp_en d_int_reset d_int_preset d_bank3 d_bank2 d_bank1 d_bank0 d_cmp_clk d_cal_done] logic
adac [d_dac_p7 d_dac_p6 d_dac_p5 d_dac_p4 d_dac_p3 d_dac_p2 d_dac_p1 d_dac_p0
+  d_dac_n7 d_dac_n6 d_dac_n5 d_dac_n4 d_dac_n3 d_dac_n2 d_dac_n1 d_dac_n0
+  d_chop d_och_a d_och_b d_sum_reset d_va_reset d_cal_en d_ramp_en d_int_reset d_int_preset d_bank3 d_bank2 d_bank1 d_bank0 d_cmp_clk d_cal_done]
+ [l_dac_p7 l_dac_p6 l_dac_p5 l_dac_p4 l_dac_p3 l_dac_p2 l_dac_p1 l_dac_p0
+  l_dac_n7 l_dac_n6 l_dac_n5 l_dac_n4 l_dac_n3 l_dac_n2 l_dac_n1 l_dac_n0
+  l_chop l_och_a l_och_b l_sum_reset l_va_reset l_cal_en l_ramp_en l_int_reset l_int_preset l_bank3 l_bank2 l_bank1 l_bank0 l_cmp_clk cal_done] to_analog
.model to_analog dac_bridge out_low = 0 out_high = {vdd} t_rise = {edge} t_fall = {edge}

* each logic output reaches its buffer through the wire of a placed flip-flop
.subckt wire in out
r1 in out 100
c1 out 0 5f
.ends
xw1 l_dac_p7 dac_p7 wire
xw2 l_dac_p6 dac_p6 wire
xw3 l_dac_p5 dac_p5 wire
xw4 l_dac_p4 dac_p4 wire
xw5 l_dac_p3 dac_p3 wire
xw6 l_dac_p2 dac_p2 wire
xw7 l_dac_p1 dac_p1 wire
xw8 l_dac_p0 dac_p0 wire
xw9 l_dac_n7 dac_n7 wire
xw10 l_dac_n6 dac_n6 wire
xw11 l_dac_n5 dac_n5 wire
xw12 l_dac_n4 dac_n4 wire
xw13 l_dac_n3 dac_n3 wire
xw14 l_dac_n2 dac_n2 wire
xw15 l_dac_n1 dac_n1 wire
xw16 l_dac_n0 dac_n0 wire
xw17 l_chop chop wire
xw18 l_och_a och_a wire
xw19 l_och_b och_b wire
xw20 l_sum_reset sum_reset wire
xw21 l_va_reset va_reset wire
xw22 l_cal_en cal_en wire
xw23 l_ramp_en ramp_en wire
xw24 l_int_reset int_reset wire
xw25 l_bank3 bank3 wire
xw26 l_bank2 bank2 wire
xw27 l_bank1 bank1 wire
xw28 l_bank0 bank0 wire
xw29 l_cmp_clk cmp_clk wire
xw30 l_int_preset int_preset wire
rcal_done cal_done 0 1meg

xcore avdd 0 vref pvdd ib_ccca ib_int outp outn vint_p vint_n cmp_out
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk inucap_core
ccmp cmp_out 0 5f

* the DAC's differential input for the testbench loop's feedforward, rebuilt from the chopped bits
bcode7 code7 0 v = (v(l_dac_p7) + v(l_chop) - 2 * v(l_dac_p7) * v(l_chop) / {vdd}) / {vdd}
bcode6 code6 0 v = (v(l_dac_p6) + v(l_chop) - 2 * v(l_dac_p6) * v(l_chop) / {vdd}) / {vdd}
bcode5 code5 0 v = (v(l_dac_p5) + v(l_chop) - 2 * v(l_dac_p5) * v(l_chop) / {vdd}) / {vdd}
bcode4 code4 0 v = (v(l_dac_p4) + v(l_chop) - 2 * v(l_dac_p4) * v(l_chop) / {vdd}) / {vdd}
bcode3 code3 0 v = (v(l_dac_p3) + v(l_chop) - 2 * v(l_dac_p3) * v(l_chop) / {vdd}) / {vdd}
bcode2 code2 0 v = (v(l_dac_p2) + v(l_chop) - 2 * v(l_dac_p2) * v(l_chop) / {vdd}) / {vdd}
bcode1 code1 0 v = (v(l_dac_p1) + v(l_chop) - 2 * v(l_dac_p1) * v(l_chop) / {vdd}) / {vdd}
bcode0 code0 0 v = (v(l_dac_p0) + v(l_chop) - 2 * v(l_dac_p0) * v(l_chop) / {vdd}) / {vdd}
bdac dac 0 v = 1.8 * (2 * (128 * v(code7) + 64 * v(code6) + 32 * v(code5) + 16 * v(code4)
+ + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) - 255) / 255
