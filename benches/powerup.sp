* pulse detector power-up: supply and reference ramped from 0 V with EN held low, an idle window after EN rises, then a burst of each sign at the margin amplitude
.include $ROOT/benches/margin_amplitude.sp
.param ramp=1u hold=15u idle_span=2u after=50n settle=100n window=20n pulse=1n edge=50p
.param en_rise={hold}
.param onset_pos={en_rise + edge + idle_span}
.param period={after + pulse + 2*edge + settle}
.param onset_neg={onset_pos + period}
.param stop={onset_neg + after + pulse + 3*edge}
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam en_rise={en_rise}
.csparam idle_span={idle_span}
.csparam onset_pos={onset_pos}
.csparam onset_neg={onset_neg}
.csparam window={window}
.csparam stop={stop}

* the DC values are the settled supplies, for the operating point that gives the inputs' bias
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd ibias dc {iref} pwl(0 0 {ramp} {iref})
Ven en 0 dc {vdd} pwl(0 0 {en_rise} 0 {en_rise + edge} {vdd})

* a reset after each burst
Vrst rst 0 pulse(0 {vdd} {onset_pos + after} {edge} {edge} {pulse} {period})

.include $ROOT/benches/unit_burst.sp

* differential source, 1 kOhm per side, AC-coupled
Xmargin_pos unit_margin_pos unit_burst delay={onset_pos}
Xmargin_neg unit_margin_neg unit_burst delay={onset_neg}
Bsp sp 0 V = {margin_amplitude/2} * (v(unit_margin_pos) - v(unit_margin_neg))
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
* print keeps ten digits where echo keeps six, and the bursts come 17 us into the run
set numdgt=10
op
let bias_inp = v(inp)
let bias_inn = v(inn)
print bias_inp > schedule.txt
print bias_inn >> schedule.txt

* long quiet spans, so the step is bounded at 2 ns; the burst's breakpoints shorten it where it matters
tran 100p $&stop 0 2n
wrdata powerup.txt v(en) v(rst) v(inp) v(inn) v(outp) v(outn) v(xdut.lp) v(xdut.ln)
print supply >> schedule.txt
print ramp >> schedule.txt
print en_rise >> schedule.txt
print idle_span >> schedule.txt
print onset_pos >> schedule.txt
print onset_neg >> schedule.txt
print window >> schedule.txt
.endc
.end
