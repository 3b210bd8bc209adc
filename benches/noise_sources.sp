* noise sources of the false-fire and jitter benches, differential and common mode
* Each is a unit trnoise (1 V rms a sample of {step}) gated on at {open} and scaled by a gain that
* tiara-sizer trnoise sets after the .noise runs of noise_sizing.ngs. Vdiff and Vcommon are the
* .noise inputs. The deck adds 0.5 * v(noise_diff) + v(noise_common) to its source at INP and
* -0.5 * v(noise_diff) + v(noise_common) to the one at INN.
Vgate gate 0 pwl(0 0 {open} 0 {open + edge} 1)
Vunit_diff unit_diff 0 dc 0 trnoise(1 {step} 0 0)
Vunit_common unit_common 0 dc 0 trnoise(1 {step} 0 0)
Bgated_diff gated_diff 0 V = v(gate) * v(unit_diff)
Bgated_common gated_common 0 V = v(gate) * v(unit_common)
Ediff scaled_diff 0 gated_diff 0 0
Ecommon scaled_common 0 gated_common 0 0
Vdiff noise_diff scaled_diff dc 0 ac 1
Vcommon noise_common scaled_common dc 0 ac 1

* latch common mode, the second .noise output
Blatch_common latch_common 0 V = 0.5 * (v(xdut.lp) + v(xdut.ln))

* The trigger nodes are clamped to ground for the operating point of the .noise runs, because the
* latch is bistable and an unclamped operating point can land on a decision. At idle they sit within
* a millivolt of ground. noise_sizing.ngs opens the clamps before the transient.
Rclamp_tp xdut.tp 0 1 noisy=0
Rclamp_tn xdut.tn 0 1 noisy=0
