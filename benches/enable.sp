* pulse detector enable: no fire when EN rises, a burst of each sign 5 ns after EN rises at 30 mV and at the margin amplitude, outputs cleared by EN
.param amplitude=30m
.include $ROOT/benches/margin_amplitude.sp
.param settle=100n idle_span=200n off=100n lead=5n window=20n clear=5n pulse=1n edge=50p
.param en_rise={settle + pulse + 2*edge}
.param en_fall1={en_rise + idle_span}
.param en_rise2={en_fall1 + off}
.param onset_pos={en_rise2 + lead}
.param en_fall2={onset_pos + window}
.param en_rise3={en_fall2 + off}
.param onset_neg={en_rise3 + lead}
.param en_fall3={onset_neg + window}
.param en_rise4={en_fall3 + off}
.param onset_margin_pos={en_rise4 + lead}
.param en_fall4={onset_margin_pos + window}
.param en_rise5={en_fall4 + off}
.param onset_margin_neg={en_rise5 + lead}
.param en_fall5={onset_margin_neg + window}
.param stop={en_fall5 + 2*clear}
.csparam supply={vdd}
.csparam en_rise={en_rise}
.csparam idle_span={idle_span}
.csparam onset_pos={onset_pos}
.csparam onset_neg={onset_neg}
.csparam onset_margin_pos={onset_margin_pos}
.csparam onset_margin_neg={onset_margin_neg}
.csparam window={window}
.csparam clear={clear}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Vrst rst 0 pulse(0 {vdd} 0 {edge} {edge} {pulse} 1)

* EN low for 100 ns, an idle span, then four short cycles that each hold one burst
Ven en 0 pwl(0 0 {en_rise} 0 {en_rise + edge} {vdd}
+ {en_fall1} {vdd} {en_fall1 + edge} 0 {en_rise2} 0 {en_rise2 + edge} {vdd}
+ {en_fall2} {vdd} {en_fall2 + edge} 0 {en_rise3} 0 {en_rise3 + edge} {vdd}
+ {en_fall3} {vdd} {en_fall3 + edge} 0 {en_rise4} 0 {en_rise4 + edge} {vdd}
+ {en_fall4} {vdd} {en_fall4 + edge} 0 {en_rise5} 0 {en_rise5 + edge} {vdd}
+ {en_fall5} {vdd} {en_fall5 + edge} 0)

.include $ROOT/benches/unit_burst.sp

* differential source, 1 kOhm per side, AC-coupled
Xburst_pos unit_pos unit_burst delay={onset_pos}
Xburst_neg unit_neg unit_burst delay={onset_neg}
Xmargin_pos unit_margin_pos unit_burst delay={onset_margin_pos}
Xmargin_neg unit_margin_neg unit_burst delay={onset_margin_neg}
Bsp sp 0 V = {amplitude/2} * (v(unit_pos) - v(unit_neg)) + {margin_amplitude/2} * (v(unit_margin_pos) - v(unit_margin_neg))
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
tran 100p $&stop
wrdata enable.txt v(en) v(outp) v(outn) v(xdut.lp) v(xdut.ln)
echo "supply = $&supply" > schedule.txt
echo "en_rise = $&en_rise" >> schedule.txt
echo "idle_span = $&idle_span" >> schedule.txt
echo "onset_pos = $&onset_pos" >> schedule.txt
echo "onset_neg = $&onset_neg" >> schedule.txt
echo "onset_margin_pos = $&onset_margin_pos" >> schedule.txt
echo "onset_margin_neg = $&onset_margin_neg" >> schedule.txt
echo "window = $&window" >> schedule.txt
echo "clear = $&clear" >> schedule.txt
.endc
.end
