* pulse detector burst: a positive then a negative 1 ns, 1.5 GHz burst, each held until its reset, then both again at the margin amplitude
.param amplitude=30m
.include $ROOT/benches/margin_amplitude.sp
.param settle=100n hold=50n window=20n pulse=1n edge=50p
.param onset_pos={settle + pulse + 2*edge}
.param period={hold + pulse + 2*edge + settle}
.param onset_neg={onset_pos + period}
.param onset_margin_pos={onset_neg + period}
.param onset_margin_neg={onset_margin_pos + period}
.param stop={onset_margin_neg + hold + pulse + 3*edge}
.csparam supply={vdd}
.csparam onset_pos={onset_pos}
.csparam onset_neg={onset_neg}
.csparam onset_margin_pos={onset_margin_pos}
.csparam onset_margin_neg={onset_margin_neg}
.csparam window={window}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Ven en 0 {vdd}

* a reset at the start, then one 50 ns after each onset
Vrst rst 0 pulse(0 {vdd} 0 {edge} {edge} {pulse} {period})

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
wrdata burst.txt v(rst) v(outp) v(outn) v(xdut.lp) v(xdut.ln)
echo "supply = $&supply" > schedule.txt
echo "onset_pos = $&onset_pos" >> schedule.txt
echo "onset_neg = $&onset_neg" >> schedule.txt
echo "onset_margin_pos = $&onset_margin_pos" >> schedule.txt
echo "onset_margin_neg = $&onset_margin_neg" >> schedule.txt
echo "window = $&window" >> schedule.txt
.endc
.end
