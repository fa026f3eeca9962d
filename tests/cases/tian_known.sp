known loop for the tian probe
* gm of 20 uS from node mid into the drive side; drive: 1 Mohm || 1 pF;
* sense: 1 Mohm || 10 pF with a 100 kohm and 5 pF low-pass to mid

gdrive drive 0 mid 0 20u
rdrive drive 0 1meg
cdrive drive 0 1p
rsense vout 0 1meg
csense vout 0 10p
rfilter vout mid 100k
cfilter mid 0 5p

vprobe vout drive dc 0 ac 1
iprobe 0 drive dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 10 1g
let vx_re = real(v(drive))
let vx_im = imag(v(drive))
let vy_re = real(v(vout))
let vy_im = imag(v(vout))
wrdata loop_output_voltage.txt vx_re vx_im vy_re vy_im
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
let ip_re = real(i(vprobe))
let ip_im = imag(i(vprobe))
wrdata loop_output_current.txt ip_re ip_im
.endc
.end
