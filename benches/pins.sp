* digital supply, reference, thresholds and the test cell held off
vdig vdig 0 {vdig}

* reference and thresholds
vref vref_src 0 0.6
rref vref_src vref 10k
vthl thr_lo_src 0 1.0
rthl thr_lo_src thr_lo 10k
vthh thr_hi_src 0 1.4
rthh thr_hi_src thr_hi 10k

* test cell held off
vtest ctl_src 0 0
rtest_en ctl_src test_en 1k
rcheck ctl_src check 1k
rfire0 ctl_src fire0 1k
rfire1 ctl_src fire1 1k
rfire2 ctl_src fire2 1k
rfire3 ctl_src fire3 1k
rfire4 ctl_src fire4 1k
rclear ctl_src clear 1k
