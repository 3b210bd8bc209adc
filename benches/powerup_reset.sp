* pulse detector reset too early after power-up: supply, reference and EN ramped together from 0 V, a reset 200 ns after the ramp, no input
.param ramp=1u early=200n idle_span=2u pulse=1n edge=50p
.param reset={ramp + early}
.param stop={reset + pulse + 2*edge + idle_span}
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam idle_span={idle_span}
.csparam stop={stop}

* the DC values are the settled supplies, for the operating point that gives the inputs' bias
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Iref vdd ibias dc {iref} pwl(0 0 {ramp} {iref})
Ven en 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vrst rst 0 pulse(0 {vdd} {reset} {edge} {edge} {pulse} 1)

* differential source, 1 kOhm per side, AC-coupled, silent
Rsp 0 ap 1k
Rsn 0 an 1k
Cp ap inp 1p
Cn an inn 1p

Xdut inp inn outp outn rst en ibias vdd 0 pulse_detector
Cloadp outp 0 5f
Cloadn outn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* print keeps ten digits where echo keeps six
set numdgt=10
op
let bias_inp = v(inp)
let bias_inn = v(inn)
print bias_inp > schedule.txt
print bias_inn >> schedule.txt

* a quiet run, so the step is bounded at 2 ns
tran 100p $&stop 0 2n
wrdata powerup_reset.txt v(rst) v(inp) v(inn) v(outp) v(outn)
print supply >> schedule.txt
print ramp >> schedule.txt
print idle_span >> schedule.txt
.endc
.end
