* inucap core: the four leaf cells and the buffers of their logic inputs

.subckt inucap_core avdd avss vref pvdd ib_ccca ib_int outp outn vint_p vint_n cmp_out
+ dac_p7 dac_p6 dac_p5 dac_p4 dac_p3 dac_p2 dac_p1 dac_p0
+ dac_n7 dac_n6 dac_n5 dac_n4 dac_n3 dac_n2 dac_n1 dac_n0
+ chop och_a och_b sum_reset va_reset cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk

* logic inputs
xbdp7 dac_p7 avss avss avdd avdd bdac_p7 sky130_fd_sc_hd__buf_2
xbdp6 dac_p6 avss avss avdd avdd bdac_p6 sky130_fd_sc_hd__buf_2
xbdp5 dac_p5 avss avss avdd avdd bdac_p5 sky130_fd_sc_hd__buf_2
xbdp4 dac_p4 avss avss avdd avdd bdac_p4 sky130_fd_sc_hd__buf_2
xbdp3 dac_p3 avss avss avdd avdd bdac_p3 sky130_fd_sc_hd__buf_2
xbdp2 dac_p2 avss avss avdd avdd bdac_p2 sky130_fd_sc_hd__buf_2
xbdp1 dac_p1 avss avss avdd avdd bdac_p1 sky130_fd_sc_hd__buf_2
xbdp0 dac_p0 avss avss avdd avdd bdac_p0 sky130_fd_sc_hd__buf_2
xbdn7 dac_n7 avss avss avdd avdd bdac_n7 sky130_fd_sc_hd__buf_2
xbdn6 dac_n6 avss avss avdd avdd bdac_n6 sky130_fd_sc_hd__buf_2
xbdn5 dac_n5 avss avss avdd avdd bdac_n5 sky130_fd_sc_hd__buf_2
xbdn4 dac_n4 avss avss avdd avdd bdac_n4 sky130_fd_sc_hd__buf_2
xbdn3 dac_n3 avss avss avdd avdd bdac_n3 sky130_fd_sc_hd__buf_2
xbdn2 dac_n2 avss avss avdd avdd bdac_n2 sky130_fd_sc_hd__buf_2
xbdn1 dac_n1 avss avss avdd avdd bdac_n1 sky130_fd_sc_hd__buf_2
xbdn0 dac_n0 avss avss avdd avdd bdac_n0 sky130_fd_sc_hd__buf_2
xbchop chop avss avss avdd avdd bchop sky130_fd_sc_hd__buf_2
xbocha och_a avss avss avdd avdd boch_a sky130_fd_sc_hd__buf_2
xbochb och_b avss avss avdd avdd boch_b sky130_fd_sc_hd__buf_2
xbsum sum_reset avss avss avdd avdd bsum_reset sky130_fd_sc_hd__buf_2
xbva va_reset avss avss avdd avdd bva_reset sky130_fd_sc_hd__buf_2
xbcal cal_en avss avss avdd avdd bcal_en sky130_fd_sc_hd__buf_2
xbramp ramp_en avss avss avdd avdd bramp_en sky130_fd_sc_hd__buf_2
xbint int_reset avss avss avdd avdd bint_reset sky130_fd_sc_hd__buf_2
xbpre int_preset avss avss avdd avdd bint_preset sky130_fd_sc_hd__buf_2
xbb3 bank3 avss avss avdd avdd bbank3 sky130_fd_sc_hd__buf_2
xbb2 bank2 avss avss avdd avdd bbank2 sky130_fd_sc_hd__buf_2
xbb1 bank1 avss avss avdd avdd bbank1 sky130_fd_sc_hd__buf_2
xbb0 bank0 avss avss avdd avdd bbank0 sky130_fd_sc_hd__buf_2
xbclk cmp_clk avss avss avdd avdd bcmp_clk sky130_fd_sc_hd__buf_2
xbout cmp avss avss avdd avdd cmp_out sky130_fd_sc_hd__buf_2

xdac sum_p sum_n va_p va_n outp outn
+ bdac_p7 bdac_p6 bdac_p5 bdac_p4 bdac_p3 bdac_p2 bdac_p1 bdac_p0
+ bdac_n7 bdac_n6 bdac_n5 bdac_n4 bdac_n3 bdac_n2 bdac_n1 bdac_n0
+ bchop avdd vref pvdd avss cdac_array

xccca sum_p sum_n va_p va_n vcm ccca_cmfb ccca_cmfb bsum_reset bva_reset ib_ccca avdd pvdd avss ccca_amp

xint va_p va_n ramp_p ramp_n th_p th_n vint_p vint_n vint_p vint_n int_cmfb int_cmfb vcm boch_a boch_b bramp_en bint_reset bint_preset
+ bbank3 bbank2 bbank1 bbank0 ib_int avdd pvdd avss integrator

xcmp vint_p vint_n ramp_p ramp_n th_p th_n bcal_en bcmp_clk cmp avdd avss cal_comparator

.ends inucap_core
