* pulse detector jitter: 20 positive bursts at 30 mV, then 20 at the margin amplitude, each reset 20 ns after its onset, with the false-fire bench's noise
.param amplitude=30m
.include $ROOT/benches/margin_amplitude.sp
.param settle=100n count=20 lead=10n window=20n rest=10n step=0.2n pulse=1n edge=50p

* The noise opens 10 ns before the first burst and runs to the end. Each burst is reset at the end of
* its window and followed by 10 ns of rest, and the amplitude steps to the margin amplitude halfway
* through the rest after burst 20.
.param open={settle + pulse + 2*edge}
.param onset={open + lead}
.param period={window + pulse + 2*edge + rest}
.param switch={onset + count*period - rest/2}
.param stop={onset + (2*count - 1)*period + window + pulse + 3*edge}
.csparam supply={vdd}
.csparam step={step}
.csparam open={open}
.csparam onset={onset}
.csparam period={period}
.csparam count={count}
.csparam window={window}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Ven en 0 {vdd}

* a reset at the start, then one at the end of each burst's window
Vrst_start rst_start 0 pulse(0 {vdd} 0 {edge} {edge} {pulse} 1)
Vrst_train rst rst_start pulse(0 {vdd} {onset + window} {edge} {edge} {pulse} {period})

.include $ROOT/benches/noise_sources.sp
.include $ROOT/benches/unit_burst.sp

* the burst train between INP and INN, at 30 mV and then at the margin amplitude
Xtrain unit_train unit_burst_train delay={onset} period={period}
Vscale scale 0 pwl(0 {amplitude} {switch} {amplitude} {switch + edge} {margin_amplitude})
Bburst burst 0 V = v(scale) * v(unit_train)

* differential source, 1 kOhm per side, AC-coupled
Bsp sp 0 V = 0.5 * v(burst) + 0.5 * v(noise_diff) + v(noise_common)
Bsn sn 0 V = -0.5 * v(burst) - 0.5 * v(noise_diff) + v(noise_common)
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
set numdgt=12

* .noise, the trnoise gains, and the clamps opened
set project = $ROOT
source $ROOT/benches/noise_sizing.ngs

tran $&step $&stop
wrdata jitter.txt v(rst) v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(noise_diff) v(noise_common)

echo "supply = $&supply" > schedule.txt
echo "open = $&open" >> schedule.txt
echo "onset = $&onset" >> schedule.txt
echo "period = $&period" >> schedule.txt
echo "count = $&count" >> schedule.txt
echo "window = $&window" >> schedule.txt
.endc
.end
