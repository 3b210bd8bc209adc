* pulse detector rearm: the re-arm after a reset 5 ns into a decided burst, and a burst of the other sign 10 ns after that reset
.param amplitude=30m
.include $ROOT/benches/margin_amplitude.sp
.param settle=200n hold=25n window=20n gap=200n span=100n lead=5n spacing=10n pulse=1n edge=50p

* The damping bias takes up to about 160 ns to come within 1 mV of idle after a reset from both
* decisions held, which the operating point that the run starts from can hold, and about 50 ns after
* a reset from one, while LP - LN keeps a slow tail of a few tenths of a millivolt at the cold fast
* corners. So each part waits 200 ns after the reset before it. The span is the re-arm's window.

* from idle: a negative burst at the margin amplitude, then one at 30 mV, each reset 25 ns after its onset
.param onset_idle_margin={settle + pulse + 2*edge}
.param reset_idle_margin={onset_idle_margin + hold}
.param onset_idle_small={reset_idle_margin + pulse + 2*edge + gap}
.param reset_idle_small={onset_idle_small + hold}

* the re-arm: a positive burst at the margin amplitude, reset 5 ns after its onset, then quiet for the span
.param onset_rearm={reset_idle_small + pulse + 2*edge + gap}
.param reset_rearm={onset_rearm + lead}

* the second burst: a positive burst at the margin amplitude, reset 5 ns after its onset, and a negative
* burst 10 ns after the reset's rising edge, first at the margin amplitude and then at 30 mV
.param onset_first_margin={reset_rearm + span + gap}
.param reset_first_margin={onset_first_margin + lead}
.param onset_second_margin={reset_first_margin + spacing}
.param reset_second_margin={onset_second_margin + hold}
.param onset_first_small={reset_second_margin + pulse + 2*edge + gap}
.param reset_first_small={onset_first_small + lead}
.param onset_second_small={reset_first_small + spacing}
.param reset_second_small={onset_second_small + hold}
.param stop={reset_second_small + pulse + 3*edge}

.csparam supply={vdd}
.csparam onset_idle_margin={onset_idle_margin}
.csparam onset_idle_small={onset_idle_small}
.csparam onset_rearm={onset_rearm}
.csparam onset_first_margin={onset_first_margin}
.csparam onset_second_margin={onset_second_margin}
.csparam onset_first_small={onset_first_small}
.csparam onset_second_small={onset_second_small}
.csparam window={window}
.csparam span={span}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Ven en 0 {vdd}

* a reset at the start, then each reset above, 1 ns with 50 ps edges
.subckt reset_pulse out start=0
Vpulse out 0 pulse(0 {vdd} {start} {edge} {edge} {pulse} 1)
.ends
Xrst0 rst0 reset_pulse start=0
Xrst1 rst1 reset_pulse start={reset_idle_margin}
Xrst2 rst2 reset_pulse start={reset_idle_small}
Xrst3 rst3 reset_pulse start={reset_rearm}
Xrst4 rst4 reset_pulse start={reset_first_margin}
Xrst5 rst5 reset_pulse start={reset_second_margin}
Xrst6 rst6 reset_pulse start={reset_first_small}
Xrst7 rst7 reset_pulse start={reset_second_small}
Brst rst 0 V = v(rst0) + v(rst1) + v(rst2) + v(rst3) + v(rst4) + v(rst5) + v(rst6) + v(rst7)

.include $ROOT/benches/unit_burst.sp

* differential source, 1 kOhm per side, AC-coupled
Xidle_margin unit_idle_margin unit_burst delay={onset_idle_margin}
Xidle_small unit_idle_small unit_burst delay={onset_idle_small}
Xrearm unit_rearm unit_burst delay={onset_rearm}
Xfirst_margin unit_first_margin unit_burst delay={onset_first_margin}
Xsecond_margin unit_second_margin unit_burst delay={onset_second_margin}
Xfirst_small unit_first_small unit_burst delay={onset_first_small}
Xsecond_small unit_second_small unit_burst delay={onset_second_small}
Bsp sp 0 V = {margin_amplitude/2} * (v(unit_rearm) + v(unit_first_margin) + v(unit_first_small)
+ - v(unit_idle_margin) - v(unit_second_margin)) - {amplitude/2} * (v(unit_idle_small) + v(unit_second_small))
Esn sn 0 sp 0 -1
Rsp sp ap 1k
Rsn sn an 1k
Cp ap inp 1p
Cn an inn 1p

Xdut inp inn outp outn rst en ibias vdd 0 pulse_detector
Cloadp outp 0 5f
Cloadn outn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 100p $&stop
wrdata rearm.txt v(rst) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(xdut.tp) v(xdut.tn) v(xdut.vbp)
echo "supply = $&supply" > schedule.txt
echo "onset_idle_margin = $&onset_idle_margin" >> schedule.txt
echo "onset_idle_small = $&onset_idle_small" >> schedule.txt
echo "onset_rearm = $&onset_rearm" >> schedule.txt
echo "onset_first_margin = $&onset_first_margin" >> schedule.txt
echo "onset_second_margin = $&onset_second_margin" >> schedule.txt
echo "onset_first_small = $&onset_first_small" >> schedule.txt
echo "onset_second_small = $&onset_second_small" >> schedule.txt
echo "window = $&window" >> schedule.txt
echo "span = $&span" >> schedule.txt
.endc
.end
