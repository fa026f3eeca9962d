* static pins of colza_ldo: digital supply, reference, thresholds, the test
* cell held off, the trim at its nominal code 8 and the load range at 0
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

* trim code 8 (trim3 high) and load range 0
vtrim_high trim_high_src 0 {vdig}
rtrim3 trim_high_src trim3 1k
rtrim2 ctl_src trim2 1k
rtrim1 ctl_src trim1 1k
rtrim0 ctl_src trim0 1k
rrange ctl_src range 1k
