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

* noise sources, differential and common mode
* Each is a unit trnoise (1 V rms a sample) gated on when the window opens and scaled by a gain
* that tiara-sizer trnoise sets after the .noise runs. Vdiff and Vcommon are the .noise inputs.
Vgate gate 0 pwl(0 0 {open} 0 {open + edge} 1)
Vunit_diff unit_diff 0 dc 0 trnoise(1 {step} 0 0)
Vunit_common unit_common 0 dc 0 trnoise(1 {step} 0 0)
Bgated_diff gated_diff 0 V = v(gate) * v(unit_diff)
Bgated_common gated_common 0 V = v(gate) * v(unit_common)
Ediff scaled_diff 0 gated_diff 0 0
Ecommon scaled_common 0 gated_common 0 0
Vdiff noise_diff scaled_diff dc 0 ac 1
Vcommon noise_common scaled_common dc 0 ac 1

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

* latch common mode, the second .noise output
Blatch_common latch_common 0 V = 0.5 * (v(xdut.lp) + v(xdut.ln))

* The trigger nodes are clamped to ground for the operating point of the .noise runs, because the
* latch is bistable and an unclamped operating point can land on a decision. At idle they sit within
* a millivolt of ground. The clamps open for the transient, and each latch node is forced in turn
* for the DC sweep of its trip level.
Rclamp_tp xdut.tp 0 1 noisy=0
Rclamp_tn xdut.tn 0 1 noisy=0
Vforce_lp force_lp 0 {vdd}
Vforce_ln force_ln 0 {vdd}
Rforce_lp xdut.lp force_lp 1e12 noisy=0
Rforce_ln xdut.ln force_ln 1e12 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* .noise at the idle operating point, each output from each source
noise v(xdut.lp, xdut.ln) vdiff dec 50 1meg 10g
setplot previous
wrdata noise_diff_by_diff.txt onoise_spectrum inoise_spectrum
noise v(xdut.lp, xdut.ln) vcommon dec 50 1meg 10g
setplot previous
wrdata noise_diff_by_common.txt onoise_spectrum inoise_spectrum
noise v(latch_common) vdiff dec 50 1meg 10g
setplot previous
wrdata noise_common_by_diff.txt onoise_spectrum inoise_spectrum
noise v(latch_common) vcommon dec 50 1meg 10g
setplot previous
wrdata noise_common_by_common.txt onoise_spectrum inoise_spectrum
setplot const

* sizing by the project's own package; a failed sizing leaves no script, and sourcing a missing
* script stops ngspice
shell PYTHONPATH=$ROOT python3 -m tiara_sizer.cli trnoise --step $&step
source trnoise.ngs

* 2 us window after the reset and the settling
alter rclamp_tp = 1e12
alter rclamp_tn = 1e12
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
