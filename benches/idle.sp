* pulse detector idle current: enabled, no input, supply plus reference
.param tstart=101.1n tstop=201.1n

Vdd vdd 0 {vdd}
Iref vdd ibias {iref}
Ven en 0 {vdd}
Vrst rst 0 pulse(0 {vdd} 0 50p 50p 1n 1)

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
tran 100p 201.1n
meas tran supply avg i(Vdd) from=101.1n to=201.1n
let current_ua = -supply * 1e6
echo "current_ua = $&current_ua"

* latch nodes and outputs at the end of the window, to show the idle state held
meas tran lp_v find v(xdut.lp) at=201n
meas tran ln_v find v(xdut.ln) at=201n
meas tran outp_v find v(outp) at=201n
meas tran outn_v find v(outn) at=201n
.endc
.end
