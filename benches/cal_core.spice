* the integrator and the comparator with the buffers of their logic inputs, wired as in inucap_core

.subckt cal_core avdd avss pvdd ib_int vcm va_p va_n vint_p vint_n cmp_out
+ och_a och_b cal_en ramp_en int_reset int_preset bank3 bank2 bank1 bank0 cmp_clk
xbocha och_a avss avss avdd avdd boch_a sky130_fd_sc_hd__buf_2
xbochb och_b avss avss avdd avdd boch_b sky130_fd_sc_hd__buf_2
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
xint va_p va_n ramp_p ramp_n th_p th_n vint_p vint_n vint_p vint_n int_cmfb int_cmfb vcm boch_a boch_b bramp_en bint_reset bint_preset
+ bbank3 bbank2 bbank1 bbank0 ib_int avdd pvdd avss integrator
xcmp vint_p vint_n ramp_p ramp_n th_p th_n bcal_en bcmp_clk cmp avdd avss cal_comparator
.ends cal_core
