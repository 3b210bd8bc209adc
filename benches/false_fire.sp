* pulse detector false fire: 2 us at idle with trnoise sized from .noise at the latch nodes
.param settle=100n window=2u step=0.2n pulse=1n edge=50p
.param open={settle + pulse + 2*edge}
.param stop={open + window}
.csparam supply={vdd}
.csparam step={step}
.csparam open={open}
.csparam window={window}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Ven en 0 {vdd}
Vrst rst 0 pulse(0 {vdd} 0 {edge} {edge} {pulse} 1)

.include $ROOT/benches/noise_sources.sp

* differential source, 1 kOhm per side, AC-coupled
Bsp sp 0 V = 0.5 * v(noise_diff) + v(noise_common)
Bsn sn 0 V = -0.5 * v(noise_diff) + v(noise_common)
Rsp sp ap 1k
Rsn sn an 1k
Cp ap inp 1p
Cn an inn 1p

Xdut inp inn outp outn rst en ibias vdd 0 pulse_detector
Cloadp outp 0 5f
Cloadn outn 0 5f

* The transient starts with both trigger nodes held high, so both decisions are held when the reset
* comes. A reset must re-arm the latch from any state that it can hold, and this start keeps the
* result from depending on which state the operating point lands on.
.ic v(xdut.tp)={vdd} v(xdut.tn)={vdd}

* each latch node forced in turn for the DC sweep of its trip level, the clamps of noise_sources.sp
* holding the other side's trigger node
Vforce_lp force_lp 0 {vdd}
Vforce_ln force_ln 0 {vdd}
Rforce_lp xdut.lp force_lp 1e12 noisy=0
Rforce_ln xdut.ln force_ln 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* .noise, the trnoise gains, and the clamps opened
set project = $ROOT
source $ROOT/benches/noise_sizing.ngs

* 2 us window after the reset and the settling
tran $&step $&stop
wrdata false_fire.txt v(outp) v(outn) v(xdut.lp) v(xdut.ln) v(noise_diff) v(noise_common)

* trip level of each latch node, with the other side's trigger node clamped
alter rforce_lp = 1
alter rclamp_tn = 1
dc vforce_lp 0 $&supply 1m
wrdata trip_lp.txt v(xdut.lp) v(outp)
alter rforce_lp = 1e12
alter rclamp_tn = 1e12
alter rforce_ln = 1
alter rclamp_tp = 1
dc vforce_ln 0 $&supply 1m
wrdata trip_ln.txt v(xdut.ln) v(outn)

echo "supply = $&supply" > schedule.txt
echo "open = $&open" >> schedule.txt
echo "window = $&window" >> schedule.txt
.endc
.end
