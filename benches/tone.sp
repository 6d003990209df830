* tone: closed loop at -1 dBFS near 20 kHz, speaker amplitude over two coherent periods

.include ../spice/inucap_core.spice
.include classd_loop.spice
.include ../build/codes/tone.spice

.param tm = {1 / 49.92e6}
.param tf = {65 * tm}
.param edge = 0.3n
.param ramp_end = 1u
.param t_rst = 3u

* frame k of the logic starts at chop crossing k; the record starts once the loop has settled
.param frame_loop = 11
.param frame_record = 30
.param t_stop = {t_rst + (frame_record + tone_record_frames + 0.5) * tf}
.csparam tf = {tf}
.csparam t_stop = {t_stop}
.csparam frame_record = {frame_record}
.csparam tone_record_frames = {tone_record_frames}
.csparam tone_hz = {tone_hz}
.csparam tone_amplitude = {tone_amplitude}

.include closed_loop.spice

* output on the time step, because wrdata repeats time rows at breakpoints
.options interp
* the logic answers 12 ns after its clock edge, longer than the largest time step of 10 ns, because Icarus
* cannot go back to a time that ngspice later rejects
.model logic d_cosim delay = 12n simulation = "ivlng" sim_args = ["$ROOT/build/rtl/inucap_cosim_tone.vvp"]

* class-D loop of the testbench, enabled when calibration is done
* the loop closes over 2 us, because a sudden enable shifts the two half-bridges unequally, and the
* filter's common mode, damped only by the switches, rings from such a kick for hundreds of microseconds
ven loop_en_src 0 pwl(0 0 {t_rst + (frame_loop + 0.05) * tf} 0 {t_rst + (frame_loop + 0.05) * tf + 2u} 1)
* vint_p - vint_n falls while the speaker lies below its target, because the integrator inverts
xloop vint_p vint_n outp outn loop_en_src dac classd_loop polarity=-1

bspk spk 0 v = v(outp) - v(outn)
bva va 0 v = v(xcore.va_p) - v(xcore.va_n)

.control
save spk va xcore.bchop
tran 10n $&t_stop uic
meas tran t_record when v(xcore.bchop) = 0.9 cross = $&frame_record
let record_to = t_record + tone_record_frames * tf
meas tran va_max max v(va) from = $&t_record to = $&record_to
meas tran va_min min v(va) from = $&t_record to = $&record_to
let va_peak_v = max(abs(va_max), abs(va_min))
let record_from = t_record
print record_from record_to tone_hz tone_amplitude > tone_window.txt
wrdata tone_spk.dat v(spk)
print va_peak_v
.endc

.end
