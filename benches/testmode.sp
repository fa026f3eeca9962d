colza-rail test mode, whole circuit with the sequencer in d_cosim

.include cells/colza_ldo.sp


* supplies, reference and thresholds
vsupply vin 0 {vdd}
vdigital vdig 0 {vdig}
* half of vdig, read back by the measurements
vhalf half 0 {vdig/2}
vreference reference_source 0 0.6
rreference reference_source vref 10k
vthreshold_low threshold_low_source 0 1.0
rthreshold_low threshold_low_source thr_lo 10k
vthreshold_high threshold_high_source 0 1.4
rthreshold_high threshold_high_source thr_hi 10k

* enable, clock, reset and start from the vdig domain
* en is high from the operating point on, because the bench sink would pull an unregulated vout below ground
venable enable_source 0 {vdig}
renable enable_source en 2k
vclock clock_source 0 pulse(0 {vdig} 0 5n 5n 45n 100n)
rclock clock_source clk 2k
vreset reset_source 0 pwl(0 0 250n 0 255n {vdig})
rreset reset_source rst_n 2k
vstart start_source 0 pwl(0 0 3.03u 0 3.035u {vdig} 3.53u {vdig} 3.535u 0)
rstart start_source start 2k

.include benches/trim_code.sp

* regulator
xldo vin 0 vout vref en vdig test_en check fire0 fire1 fire2 fire3 fire4 clear thr_lo thr_hi uv_flag ov_flag fired trim0 trim1 trim2 trim3 range colza_ldo

* 200 pF load at 1.5 fF/um2 and 40 aF/um of edge
xload1 vout 0 cap_cmim w=182.5u l=182.5u
xload2 vout 0 cap_cmim w=182.5u l=182.5u
xload3 vout 0 cap_cmim w=182.5u l=182.5u
xload4 vout 0 cap_cmim w=182.5u l=182.5u
iload vout 0 0.1m

* sequencer
ainputs [clk rst_n start uv_flag ov_flag fired] [clk_d rst_n_d start_d uv_flag_d ov_flag_d fired_d] to_digital
aseq [clk_d rst_n_d start_d uv_flag_d ov_flag_d fired_d] [test_en_d check_d clear_d fire0_d fire1_d fire2_d fire3_d fire4_d done_d pass_d] sequencer
aoutputs [test_en_d check_d clear_d fire0_d fire1_d fire2_d fire3_d fire4_d done_d pass_d] [test_en_drive check_drive clear_drive fire0_drive fire1_drive fire2_drive fire3_drive fire4_drive done_drive pass_drive] to_analog
rtest_en test_en_drive test_en 1k
rcheck check_drive check 1k
rclear clear_drive clear 1k
rfire0 fire0_drive fire0 1k
rfire1 fire1_drive fire1 1k
rfire2 fire2_drive fire2 1k
rfire3 fire3_drive fire3 1k
rfire4 fire4_drive fire4 1k
rdone done_drive done 1k
rpass pass_drive pass 1k
cdone done 0 20f
cpass pass 0 20f

.model sequencer d_cosim(simulation="./colza_seq_cosim.so" delay=100p)
.model to_digital adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=5n t_fall=5n)

.control
set num_threads=1
save v(vout) i(vsupply) v(half) v(start) v(fire0) v(done) v(pass) v(xldo.ibias)

* d_cosim opens its library in the working folder when the run starts, and a model line takes no variable
setcs library_folder = "$ROOT/build"
cd $library_folder

* a 10 ns step cap reads the same sink edge and dip as 2 ns, in two thirds of the time
tran 10n 21u

* the pass device feeds the test cell sink from vin, so the sink current is the rise of the vin current
let isupply = -i(vsupply)
let half = v(half)[0]

let t_start = -1
let t_fire = -1
let t_done = -1
meas tran t_start when v(start)=$&half rise=1
meas tran t_fire when v(fire0)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1

let vout_idle = 0
let supply_idle = 0
let idle_from = t_start - 1u
meas tran vout_idle avg v(vout) from=$&idle_from to=$&t_start
meas tran supply_idle avg isupply from=$&idle_from to=$&t_start
let bias_idle = 0
meas tran bias_idle find v(xldo.ibias) at=$&t_start

* sink from the vin current
let before_from = t_fire - 300n
let plateau_from = t_fire + 3u
let plateau_to = t_fire + 5.5u
let supply_before = 0
let supply_fired = 0
meas tran supply_before avg isupply from=$&before_from to=$&t_fire
meas tran supply_fired avg isupply from=$&plateau_from to=$&plateau_to
let sink = supply_fired - supply_before
let level10 = supply_before + 0.1 * sink
let level90 = supply_before + 0.9 * sink
let t10 = -1
let t90 = -1
meas tran t10 when isupply=$&level10 rise=1 td=$&t_fire
meas tran t90 when isupply=$&level90 rise=1 td=$&t_fire
let sink_ma = sink * 1e3
let edge_ns = (t90 - t10) * 1e9
print sink_ma edge_ns

meas tran pass_level find v(pass) at=20.9u
let pass_bit = pass_level gt half

* circuit alive, run finished and a real step drawn
let alive = abs(vout_idle - 1.2) le 0.036 and supply_idle ge 0.1m and bias_idle gt 0.3
let finished = t_start gt 0 and t_fire gt t_start and t_done gt t_fire
let stepped = sink_ma ge 20 and sink_ma le 25 and t10 gt 0 and t90 gt t10 and edge_ns ge 400 and edge_ns le 500
if alive and finished and stepped
  echo "pass = $&pass_bit"
end
.endc

.end
