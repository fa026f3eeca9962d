colza-rail load edge a set time after enable, 0.1 to 20 mA (release 0) or 20 to 0.1 mA (release 1) in 500 ns
.include cells/colza_ldo.sp
.include benches/sources.sp

* 0 for the step from a start-up at 0.1 mA, 1 for the release after a start-up under 20 mA
.param release = 0
.param ifrom = {0.1m + release*19.9m}
.param ito = {20m - release*19.9m}
* time from the rise of en to the start of the load's edge
.param delay = 20u

* enable at 1 us, the load's edge over the 500 ns from 1 us + delay
ven en_src 0 pwl(0 0 1u 0 1.005u {vdig})
ren en_src en 1k

xdut vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* domain load: a current sink that gives way below about 50 mV, so that it
* cannot drive the output negative before the regulator starts
xcl vout 0 cap_cmim w=365.15u l=365.15u
vprog prog 0 pwl(0 {ifrom} {1u + delay} {ifrom} {1.5u + delay} {ito})
bload vout 0 i = v(prog)*tanh(v(vout)/50m)

* carry the direction and the edge's time into the control block
vrelease release_flag 0 {release}
vedge edge_time 0 {1u + delay}

.control
set num_threads=1
save v(vout) v(xdut.gate) v(xdut.ibias) v(release_flag) v(edge_time)
* the operating point (en low) gives the direction and the edge's time; the analysis
* plots change with tran, so they pass on as variables
op
let direction = v(release_flag)
let edge = v(edge_time)
* the dip's minimum and the release's peak came within 0.9 us of the edge's start in every
* run of make enable-delay at 20 and 50 us, so the run ends 3 us after it
let tstop = edge + 3u
let tpre = edge - 0.5u
set release_run = "$&direction"
set edge_at = "$&edge"
set stop_at = "$&tstop"
set pre_at = "$&tpre"
* the time step is capped at 20 ns: against 5 ns the figures moved by under 0.6 mV
tran 5n $stop_at 0 20n
meas tran vpre avg v(vout) from=$pre_at to=$edge_at
meas tran vlow min v(vout) from=$edge_at to=$stop_at
meas tran vhigh max v(vout) from=$edge_at to=$stop_at
let direction = $release_run
if abs(vpre - 1.2) lt 0.036
  if direction lt 0.5
    let undershoot = 1000*(vpre - vlow)
    echo "undershoot_mv = $&undershoot"
  else
    let overshoot = 1000*(vhigh - vpre)
    echo "overshoot_mv = $&overshoot"
  end
  set wr_singlescale
  set wr_vecnames
  wrdata enable_step_wave.txt v(vout) v(xdut.gate) v(xdut.ibias)
else
  echo "no figure: vout $&vpre V before the edge"
end
.endc
.end
