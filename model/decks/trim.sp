vsupply vin 0 {vdd}
vdigital vdig 0 {vdig}
vforce vout 0 1.2

* one divider for each code with its pins tied, because the level shifters latch
* and a sweep across codes could keep a state from the code before
xcode0 vin 0 vdig vout fb0 0 0 0 0 0 range_hv0 colza_trim
xcode1 vin 0 vdig vout fb1 vdig 0 0 0 0 range_hv1 colza_trim
xcode2 vin 0 vdig vout fb2 0 vdig 0 0 0 range_hv2 colza_trim
xcode3 vin 0 vdig vout fb3 vdig vdig 0 0 0 range_hv3 colza_trim
xcode4 vin 0 vdig vout fb4 0 0 vdig 0 0 range_hv4 colza_trim
xcode5 vin 0 vdig vout fb5 vdig 0 vdig 0 0 range_hv5 colza_trim
xcode6 vin 0 vdig vout fb6 0 vdig vdig 0 0 range_hv6 colza_trim
xcode7 vin 0 vdig vout fb7 vdig vdig vdig 0 0 range_hv7 colza_trim
xcode8 vin 0 vdig vout fb8 0 0 0 vdig 0 range_hv8 colza_trim
xcode9 vin 0 vdig vout fb9 vdig 0 0 vdig 0 range_hv9 colza_trim
xcode10 vin 0 vdig vout fb10 0 vdig 0 vdig 0 range_hv10 colza_trim
xcode11 vin 0 vdig vout fb11 vdig vdig 0 vdig 0 range_hv11 colza_trim
xcode12 vin 0 vdig vout fb12 0 0 vdig vdig 0 range_hv12 colza_trim
xcode13 vin 0 vdig vout fb13 vdig 0 vdig vdig 0 range_hv13 colza_trim
xcode14 vin 0 vdig vout fb14 0 vdig vdig vdig 0 range_hv14 colza_trim
xcode15 vin 0 vdig vout fb15 vdig vdig vdig vdig 0 range_hv15 colza_trim

.control
set num_threads=1
dc vforce 1.1 1.3 0.02
set wr_singlescale
set wr_vecnames
wrdata trim_fb.txt v(fb0) v(fb1) v(fb2) v(fb3) v(fb4) v(fb5) v(fb6) v(fb7) v(fb8) v(fb9) v(fb10) v(fb11) v(fb12) v(fb13) v(fb14) v(fb15)
.endc
.end
