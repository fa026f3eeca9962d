* supplies
vin vin 0 {vdd}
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
rfire ctl_src fire 1k
rclear ctl_src clear 1k
