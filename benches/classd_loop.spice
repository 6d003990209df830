* class-D loop of the testbench, after the dual-loop scheme of "A -121.5-dB THD Class-D Audio Amplifier With
* 49-dB LC Filter Nonlinearity Suppression" (IEEE JSSC vol. 57 no. 4, 2022), Sections II-A and II-B
* polarity=1 is for an IP whose vint_p - vint_n rises while the speaker is below the DAC's target, the sign of the
* cells when the integrator inverts from its P input to amp_n as the CCCA does. The wrong sign runs away within 10 us.
* enable at 0 holds the PWM idle at 50 % and every loop state at zero, at 1 the loop is closed.
* dac is the DAC's differential input against ground. It steps once a frame, so the a0 path runs it through its
* own low-pass, which runs while the loop is disabled and is settled when enable rises.
* Run .tran with uic. The elements start at the operating point (filter capacitors at supply/2, no inductor
* current, triangle at its minimum for zero-mean ripple), because the LC's common mode is damped only by the
* switches and would ring for hundreds of microseconds.
* inucap.loop holds the linear equations of these parts, so a value changed here must be changed there.

.subckt classd_loop vint_p vint_n outp outn enable dac polarity=1 supply=3.6 inductance=3.3u capacitance=1u
.param f_pwm=4.992e6 triangle_peak=1
* edges of about 1 ns against the triangle's 20 mV/ns
.param edge=0.01
.param f_lowpass=42e3 f_inner=1.2e6
.param b0=1.45 f_zero=80e3 q_zero=0.85 tau_ip=2e-6
* a0 is b0 plus the inner loop's DC gain of one from its input to the speaker, so the second integrator holds
* no DC. The low-pass senses the bridge after the switches, so their resistance does not enter.
.param a0={b0+1} f_direct=110e3 q_direct=0.80
.param w_direct={2*3.14159265359*f_direct}
.param k_ip={4*64/65/tau_ip}
.param a1={b0*2*3.14159265359*f_zero/(q_zero*k_ip)}
.param a2={b0*(2*3.14159265359*f_zero)**2/k_ip}
.param k_integral={2*3.14159265359*f_inner*triangle_peak/supply}
.param k_proportional={k_integral/(2*3.14159265359*f_lowpass)}

Bclosed closed 0 V={min(max(v(enable),0),1)}

* second integrator, a1 and a0
Bsecond 0 second I={v(closed)*polarity*a2*v(vint_p,vint_n)}
Csecond second 0 1 IC=0
Bresonator resonator 0 V={v(closed)*(polarity*a1*v(vint_p,vint_n)+v(second)+a0*v(direct))}

* a0 path through its own low-pass
Bdirect_slope 0 direct_slope I={w_direct*(255/128*v(dac)-v(direct)-v(direct_slope)/q_direct)}
Cdirect_slope direct_slope 0 1 IC=0
Bdirect 0 direct I={w_direct*v(direct_slope)}
Cdirect direct 0 1 IC=0

* inner loop
Epwm pwm_diff 0 bridge_p bridge_n 1
Rlowpass pwm_diff lowpass 1k
Clowpass lowpass 0 {1/(2*3.14159265359*f_lowpass*1k)} IC=0
Berror error 0 V={v(resonator)-b0*v(outp,outn)-v(lowpass)}
Bintegral 0 integral I={v(closed)*k_integral*v(error)}
Cintegral integral 0 1 IC=0
Bmodulation modulation 0 V={v(closed)*(k_proportional*v(error)+v(integral))}

* common-mode damping
* both bridges move their duty together against the filter's common-mode current, which acts as
* r_damping in series with it, because only the 0.1 Ohm switches damp the common mode (Q near 18 at
* 88 kHz) and every pulse whose position shifts kicks it. The differential duty is left alone.
Bcm_sense cm_sense 0 V={(v(outp)+v(outn))/2}
Ccm_rate cm_sense cm_rate 1n IC={supply/2}
Rcm_rate cm_rate 0 {tau_rate/1n}
.param r_damping={sqrt(inductance/capacitance)} tau_rate=0.16e-6
Bcm_shift cm_shift 0 V={r_damping*capacitance/tau_rate*v(cm_rate)/(supply/2)}

* three-level pwm
* a PULSE with zero width inside a subcircuit loses its fall time in ngspice 45, so the triangle is a PWL
Vtriangle triangle 0 PWL(0 {-triangle_peak} {0.5/f_pwm} {triangle_peak} {1/f_pwm} {-triangle_peak}) r=0
Bgate_p gate_p 0 V={0.5+0.5*tanh((v(modulation)-v(cm_shift)-v(triangle))/edge)}
Bgate_n gate_n 0 V={0.5+0.5*tanh((-v(modulation)-v(cm_shift)-v(triangle))/edge)}
Bdrive_p drive_p 0 V={supply*v(gate_p)}
Bdrive_n drive_n 0 V={supply*v(gate_n)}
Rswitch_p drive_p bridge_p 0.1
Rswitch_n drive_n bridge_n 0.1

* filter and speaker
Lfilter_p bridge_p outp {inductance} IC=0
Lfilter_n bridge_n outn {inductance} IC=0
Cfilter_p outp 0 {capacitance} IC={supply/2}
Cfilter_n outn 0 {capacitance} IC={supply/2}
Rspeaker outp outn 8
.ends classd_loop
