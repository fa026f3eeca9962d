colza-rail detector and pass device values during the load step
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_trim.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp

.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

* wired as colza_ldo, with probes on the detector's outputs for its rest current
xea vin 0 en vref fb gate ibias en_hv colza_ea
xpass vin 0 vout vout gate colza_pass
xtrim vin 0 vdig vout fb trim0 trim1 trim2 trim3 range range_hv colza_trim
xfda vin 0 vout inject fda_gate ibias en_hv colza_fda
xtest vin 0 vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
vinject inject vout 0
vfda_gate fda_gate gate 0

* domain load and the step, edges at 2 and 8.5 us
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 2u 0.1m 2.5u 20m 8.5u 20m 9u 0.1m)

.control
set num_threads=1

* instances by role
set dev_detector = @n.xfda.xm18.nsg13_hv_pmos
set dev_mirror = @n.xfda.xm19.nsg13_hv_nmos
set dev_offset = @n.xfda.xmoffn.nsg13_hv_nmos
set dev_pull = @n.xfda.xm20.nsg13_hv_nmos
set dev_copy = @n.xfda.xm24.nsg13_hv_nmos
set dev_turn = @n.xfda.xm25.nsg13_hv_pmos
set dev_inject = @n.xfda.xm26.nsg13_hv_pmos
set dev_rise = @n.xfda.xm21.nsg13_hv_nmos
set dev_reverse = @n.xfda.xm23.nsg13_hv_pmos
set dev_replica = @n.xfda.xrise_replica.nsg13_hv_pmos
set dev_pass = @n.xpass.xmp.nsg13_hv_pmos
set dev_ea_fb = @n.xea.xinput_fb.nsg13_hv_pmos
set dev_ea_ref = @n.xea.xinput_ref.nsg13_hv_pmos
set dev_ea_out_p = @n.xea.xout_p.nsg13_hv_pmos
set dev_ea_out_n = @n.xea.xout_n.nsg13_hv_nmos
set dev_ea_up = @n.xea.xup_out.nsg13_hv_pmos
set dev_ea_down_sense = @n.xea.xdown_sense_diode.nsg13_hv_pmos
set dev_ea_down_gain = @n.xea.xdown_gain.nsg13_hv_pmos
set dev_ea_down_diode = @n.xea.xdown_diode.nsg13_hv_nmos
set dev_ea_down = @n.xea.xdown_out.nsg13_hv_nmos
set dev_ea_up_limit = @n.xea.xup_limit.nsg13_hv_pmos
set dev_rail_feed = @n.xfda.xrail_feed.nsg13_hv_pmos
set dev_rail_sense = @n.xfda.xrail_sense.nsg13_hv_pmos
set dev_rail_sense_diode = @n.xfda.xrail_sense_diode.nsg13_hv_nmos
set dev_rail_shunt = @n.xfda.xrail_shunt.nsg13_hv_nmos
set dev_baseline = @n.xfda.xmpd.nsg13_hv_pmos
set dev_baseline_feed = @n.xfda.xmnd.nsg13_hv_nmos
set dev_floor = @n.xfda.xfloor.nsg13_hv_nmos
set dev_floor_feed = @n.xfda.xfloor_feed.nsg13_hv_pmos
set dev_floor_top = @n.xfda.xfloor_top.nsg13_hv_nmos
set dev_floor_bottom = @n.xfda.xfloor_bottom.nsg13_hv_nmos
set dev_refill = @n.xfda.xrail_refill.nsg13_hv_pmos
set dev_preset = @n.xfda.xsp_preset.nsg13_hv_nmos

save v(vout) v(ibias)
+ {$dev_detector}[gm] {$dev_mirror}[gm]
+ {$dev_pull}[gm] {$dev_pull}[gds]
+ {$dev_pass}[gm] {$dev_pass}[cgd] {$dev_pass}[cgs]
+ {$dev_pass}[cgdol] {$dev_pass}[cgsol]
+ {$dev_pass}[gds] {$dev_pass}[cjd] {$dev_detector}[gds]
+ {$dev_detector}[cgg] {$dev_detector}[cgsol]
+ {$dev_detector}[cgdol] {$dev_detector}[cjd] {$dev_mirror}[gds]
+ {$dev_mirror}[cgg] {$dev_mirror}[cgsol]
+ {$dev_mirror}[cgdol] {$dev_mirror}[cjd]
+ {$dev_offset}[gds] {$dev_offset}[cjd]
+ {$dev_pull}[cgg] {$dev_pull}[cgsol]
+ {$dev_pull}[cgdol] {$dev_pull}[cjd] {$dev_copy}[gm]
+ {$dev_copy}[gds] {$dev_copy}[cgg] {$dev_copy}[cgsol]
+ {$dev_copy}[cgdol] {$dev_copy}[cjd] {$dev_turn}[gm]
+ {$dev_turn}[gds] {$dev_turn}[cgg] {$dev_turn}[cgsol]
+ {$dev_turn}[cgdol] {$dev_turn}[cjd] {$dev_inject}[gm]
+ {$dev_inject}[gds] {$dev_inject}[cgg] {$dev_inject}[cgsol]
+ {$dev_inject}[cgdol] {$dev_inject}[cjd] {$dev_rise}[cgg]
+ {$dev_rise}[cgsol] {$dev_rise}[cgdol]
+ {$dev_reverse}[gds] {$dev_reverse}[cjd] {$dev_ea_fb}[gm]
+ {$dev_ea_ref}[gm] {$dev_ea_out_p}[gds]
+ {$dev_ea_out_p}[cjd] {$dev_ea_out_n}[gds] {$dev_ea_out_n}[cjd]
+ {$dev_ea_up}[gds] {$dev_ea_up}[cjd]
+ {$dev_ea_down_sense}[gm] {$dev_ea_down_sense}[cgg]
+ {$dev_ea_down_sense}[cgsol] {$dev_ea_down_sense}[cgdol]
+ {$dev_ea_down_sense}[cjd] {$dev_ea_down_gain}[gm]
+ {$dev_ea_down_gain}[cgg] {$dev_ea_down_gain}[cgsol]
+ {$dev_ea_down_gain}[cgdol] {$dev_ea_down_gain}[cjd]
+ {$dev_ea_down_diode}[gm] {$dev_ea_down_diode}[cgg]
+ {$dev_ea_down_diode}[cgsol] {$dev_ea_down_diode}[cgdol]
+ {$dev_ea_down_diode}[cjd] {$dev_ea_down}[gm]
+ {$dev_ea_down}[gds] {$dev_ea_down}[cgg]
+ {$dev_ea_down}[cgsol] {$dev_ea_down}[cgdol]
+ {$dev_ea_down}[cjd]
+ {$dev_ea_up_limit}[cgg] {$dev_ea_up_limit}[cgsol] {$dev_ea_up_limit}[cgdol]
+ {$dev_replica}[cgg] {$dev_replica}[cgsol] {$dev_replica}[cgdol]
+ {$dev_rail_feed}[gds] {$dev_rail_feed}[cjd]
+ {$dev_rail_sense}[gm] {$dev_rail_sense}[gds] {$dev_rail_sense}[cjd]
+ {$dev_rail_sense_diode}[gm] {$dev_rail_sense_diode}[gds] {$dev_rail_sense_diode}[cgg]
+ {$dev_rail_sense_diode}[cgsol] {$dev_rail_sense_diode}[cgdol] {$dev_rail_sense_diode}[cjd]
+ {$dev_rail_shunt}[gm] {$dev_rail_shunt}[gds] {$dev_rail_shunt}[cgg]
+ {$dev_rail_shunt}[cgsol] {$dev_rail_shunt}[cgdol] {$dev_rail_shunt}[cjd]
+ {$dev_baseline}[gm] {$dev_baseline}[gds] {$dev_baseline}[cgg]
+ {$dev_baseline}[cgsol] {$dev_baseline}[cgdol] {$dev_baseline}[cjd]
+ {$dev_baseline_feed}[gds] {$dev_baseline_feed}[cjd]
+ {$dev_floor}[gm] {$dev_floor}[gmb] {$dev_floor}[gds] {$dev_floor}[cgg] {$dev_floor}[cgs]
+ {$dev_floor}[cgsol] {$dev_floor}[cgdol] {$dev_floor}[cjs]
+ {$dev_floor_feed}[gds] {$dev_floor_feed}[cjd]
+ {$dev_floor_top}[gm] {$dev_floor_top}[gmb] {$dev_floor_top}[gds] {$dev_floor_top}[cgg]
+ {$dev_floor_top}[cgsol] {$dev_floor_top}[cgdol] {$dev_floor_top}[cjd] {$dev_floor_top}[cjs]
+ {$dev_floor_bottom}[gm] {$dev_floor_bottom}[gds] {$dev_floor_bottom}[cgg]
+ {$dev_floor_bottom}[cgsol] {$dev_floor_bottom}[cgdol] {$dev_floor_bottom}[cjd]
+ {$dev_refill}[gm] {$dev_refill}[gds] {$dev_refill}[cgg] {$dev_refill}[cgsol]
+ {$dev_refill}[cgdol] {$dev_refill}[cjd]
+ {$dev_preset}[gm] {$dev_preset}[gmb] {$dev_preset}[gds] {$dev_preset}[cgs] {$dev_preset}[cgsol]
+ {$dev_preset}[cjs] {$dev_ea_fb}[cgg] {$dev_ea_fb}[cgsol] {$dev_ea_fb}[cgdol]
tran 1n 3u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(ibias) at=1.9u
meas tran t_dip min_at v(vout) from=2u to=2.5u

* the detector seen from sp: its transconductance and the capacitance there besides cf
let gm_detector = {$dev_detector}[gm]
let c_sense = {$dev_detector}[cgg] + {$dev_detector}[cgsol] + {$dev_detector}[cgdol]
let gds_detector = {$dev_detector}[gds]
let cjd_detector = {$dev_detector}[cjd]
meas tran gm_detector_rest find gm_detector at=1.9u
meas tran gm_detector_dip find gm_detector at=t_dip
meas tran c_sense_dip find c_sense at=t_dip
meas tran gds_detector_dip find gds_detector at=t_dip
meas tran cjd_detector_dip find cjd_detector at=t_dip

let gm19 = {$dev_mirror}[gm]
let gm20 = {$dev_pull}[gm]
let gds20 = {$dev_pull}[gds]
let gmp = {$dev_pass}[gm]
let cgd = {$dev_pass}[cgd]
let cgs = {$dev_pass}[cgs]
let cgdol = {$dev_pass}[cgdol]
let cgsol = {$dev_pass}[cgsol]
meas tran gm19_dip find gm19 at=t_dip
meas tran gm20_dip find gm20 at=t_dip
meas tran gds20_dip find gds20 at=t_dip
meas tran gmp_dip find gmp at=t_dip
meas tran cgd_dip find cgd at=t_dip
meas tran cgs_dip find cgs at=t_dip
meas tran cgdol_dip find cgdol at=t_dip
meas tran cgsol_dip find cgsol at=t_dip

* the rest of the detector loop, the injection mirror and the amplifier's output
let gdsp = {$dev_pass}[gds]
let cjdp = {$dev_pass}[cjd]
let gds19 = {$dev_mirror}[gds]
let cg19 = {$dev_mirror}[cgg] + {$dev_mirror}[cgsol] + {$dev_mirror}[cgdol]
let cjd19 = {$dev_mirror}[cjd]
let gdsoff = {$dev_offset}[gds]
let cjdoff = {$dev_offset}[cjd]
let cg20 = {$dev_pull}[cgg] + {$dev_pull}[cgsol] + {$dev_pull}[cgdol]
let cjd20 = {$dev_pull}[cjd]
let gm24 = {$dev_copy}[gm]
let gds24 = {$dev_copy}[gds]
let cg24 = {$dev_copy}[cgg] + {$dev_copy}[cgsol] + {$dev_copy}[cgdol]
let cjd24 = {$dev_copy}[cjd]
let gm25 = {$dev_turn}[gm]
let gds25 = {$dev_turn}[gds]
let cg25 = {$dev_turn}[cgg] + {$dev_turn}[cgsol] + {$dev_turn}[cgdol]
let cjd25 = {$dev_turn}[cjd]
let gm26 = {$dev_inject}[gm]
let gds26 = {$dev_inject}[gds]
let cg26 = {$dev_inject}[cgg] + {$dev_inject}[cgsol] + {$dev_inject}[cgdol]
let cjd26 = {$dev_inject}[cjd]
let cg21 = {$dev_rise}[cgg] + {$dev_rise}[cgsol] + {$dev_rise}[cgdol]
let gds23 = {$dev_reverse}[gds]
let cjd23 = {$dev_reverse}[cjd]
let gm_fb = {$dev_ea_fb}[gm]
let gm_ref = {$dev_ea_ref}[gm]
let gds_out_p = {$dev_ea_out_p}[gds]
let cjd_out_p = {$dev_ea_out_p}[cjd]
let gds_out_n = {$dev_ea_out_n}[gds]
let cjd_out_n = {$dev_ea_out_n}[cjd]
let gds_up = {$dev_ea_up}[gds]
let cjd_up = {$dev_ea_up}[cjd]
let gm_sense = {$dev_ea_down_sense}[gm]
let cg_sense = {$dev_ea_down_sense}[cgg] + {$dev_ea_down_sense}[cgsol] + {$dev_ea_down_sense}[cgdol]
let cjd_sense = {$dev_ea_down_sense}[cjd]
let gm_gain = {$dev_ea_down_gain}[gm]
let cg_gain = {$dev_ea_down_gain}[cgg] + {$dev_ea_down_gain}[cgsol] + {$dev_ea_down_gain}[cgdol]
let cjd_gain = {$dev_ea_down_gain}[cjd]
let gm_diode = {$dev_ea_down_diode}[gm]
let cg_diode = {$dev_ea_down_diode}[cgg] + {$dev_ea_down_diode}[cgsol] + {$dev_ea_down_diode}[cgdol]
let cjd_diode = {$dev_ea_down_diode}[cjd]
let gm_down = {$dev_ea_down}[gm]
let gds_down = {$dev_ea_down}[gds]
let cg_down = {$dev_ea_down}[cgg] + {$dev_ea_down}[cgsol] + {$dev_ea_down}[cgdol]
let cjd_down = {$dev_ea_down}[cjd]
let cg_limit = {$dev_ea_up_limit}[cgg] + {$dev_ea_up_limit}[cgsol] + {$dev_ea_up_limit}[cgdol]
let cg_replica = {$dev_replica}[cgg] + {$dev_replica}[cgsol] + {$dev_replica}[cgdol]
meas tran gdsp_dip find gdsp at=t_dip
meas tran cjdp_dip find cjdp at=t_dip
meas tran gds19_dip find gds19 at=t_dip
meas tran cg19_dip find cg19 at=t_dip
meas tran cjd19_dip find cjd19 at=t_dip
meas tran gdsoff_dip find gdsoff at=t_dip
meas tran cjdoff_dip find cjdoff at=t_dip
meas tran cg20_dip find cg20 at=t_dip
meas tran cjd20_dip find cjd20 at=t_dip
meas tran gm24_dip find gm24 at=t_dip
meas tran gds24_dip find gds24 at=t_dip
meas tran cg24_dip find cg24 at=t_dip
meas tran cjd24_dip find cjd24 at=t_dip
meas tran gm25_dip find gm25 at=t_dip
meas tran gds25_dip find gds25 at=t_dip
meas tran cg25_dip find cg25 at=t_dip
meas tran cjd25_dip find cjd25 at=t_dip
meas tran gm26_dip find gm26 at=t_dip
meas tran gds26_dip find gds26 at=t_dip
meas tran cg26_dip find cg26 at=t_dip
meas tran cjd26_dip find cjd26 at=t_dip
meas tran cg21_dip find cg21 at=t_dip
meas tran gds23_dip find gds23 at=t_dip
meas tran cjd23_dip find cjd23 at=t_dip
meas tran gm_fb_dip find gm_fb at=t_dip
meas tran gm_ref_dip find gm_ref at=t_dip
meas tran gds_out_p_dip find gds_out_p at=t_dip
meas tran cjd_out_p_dip find cjd_out_p at=t_dip
meas tran gds_out_n_dip find gds_out_n at=t_dip
meas tran cjd_out_n_dip find cjd_out_n at=t_dip
meas tran gds_up_dip find gds_up at=t_dip
meas tran cjd_up_dip find cjd_up at=t_dip
meas tran gm_sense_dip find gm_sense at=t_dip
meas tran cg_sense_dip find cg_sense at=t_dip
meas tran cjd_sense_dip find cjd_sense at=t_dip
meas tran gm_gain_dip find gm_gain at=t_dip
meas tran cg_gain_dip find cg_gain at=t_dip
meas tran cjd_gain_dip find cjd_gain at=t_dip
meas tran gm_diode_dip find gm_diode at=t_dip
meas tran cg_diode_dip find cg_diode at=t_dip
meas tran cjd_diode_dip find cjd_diode at=t_dip
meas tran gm_down_dip find gm_down at=t_dip
meas tran gds_down_dip find gds_down at=t_dip
meas tran cg_down_dip find cg_down at=t_dip
meas tran cjd_down_dip find cjd_down at=t_dip
meas tran cg_limit_dip find cg_limit at=t_dip
meas tran cg_replica_dip find cg_replica at=t_dip

* the dip detector's local rail and the baseline diode on it
let gds_rail_feed = {$dev_rail_feed}[gds]
let cjd_rail_feed = {$dev_rail_feed}[cjd]
let gm_rail_sense = {$dev_rail_sense}[gm]
let gds_rail_sense = {$dev_rail_sense}[gds]
let cjd_rail_sense = {$dev_rail_sense}[cjd]
let gm_shunt_diode = {$dev_rail_sense_diode}[gm]
let gds_shunt_diode = {$dev_rail_sense_diode}[gds]
let cg_shunt_diode = {$dev_rail_sense_diode}[cgg] + {$dev_rail_sense_diode}[cgsol] + {$dev_rail_sense_diode}[cgdol]
let cjd_shunt_diode = {$dev_rail_sense_diode}[cjd]
let gm_shunt = {$dev_rail_shunt}[gm]
let gds_shunt = {$dev_rail_shunt}[gds]
let cg_shunt = {$dev_rail_shunt}[cgg] + {$dev_rail_shunt}[cgsol] + {$dev_rail_shunt}[cgdol]
let cjd_shunt = {$dev_rail_shunt}[cjd]
let gm_baseline = {$dev_baseline}[gm]
let gds_baseline = {$dev_baseline}[gds]
let cg_baseline = {$dev_baseline}[cgg] + {$dev_baseline}[cgsol] + {$dev_baseline}[cgdol]
let cjd_baseline = {$dev_baseline}[cjd]
let gds_baseline_feed = {$dev_baseline_feed}[gds]
let cjd_baseline_feed = {$dev_baseline_feed}[cjd]
meas tran gds_rail_feed_dip find gds_rail_feed at=t_dip
meas tran cjd_rail_feed_dip find cjd_rail_feed at=t_dip
meas tran gm_rail_sense_dip find gm_rail_sense at=t_dip
meas tran gds_rail_sense_dip find gds_rail_sense at=t_dip
meas tran cjd_rail_sense_dip find cjd_rail_sense at=t_dip
meas tran gm_shunt_diode_dip find gm_shunt_diode at=t_dip
meas tran gds_shunt_diode_dip find gds_shunt_diode at=t_dip
meas tran cg_shunt_diode_dip find cg_shunt_diode at=t_dip
meas tran cjd_shunt_diode_dip find cjd_shunt_diode at=t_dip
meas tran gm_shunt_dip find gm_shunt at=t_dip
meas tran gds_shunt_dip find gds_shunt at=t_dip
meas tran cg_shunt_dip find cg_shunt at=t_dip
meas tran cjd_shunt_dip find cjd_shunt at=t_dip
meas tran gm_baseline_dip find gm_baseline at=t_dip
meas tran gds_baseline_dip find gds_baseline at=t_dip
meas tran cg_baseline_dip find cg_baseline at=t_dip
meas tran cjd_baseline_dip find cjd_baseline at=t_dip
meas tran gds_baseline_feed_dip find gds_baseline_feed at=t_dip
meas tran cjd_baseline_feed_dip find cjd_baseline_feed at=t_dip

* the follower holding d18, its bias stack, the rail's refill, the sp preset and the amplifier's input
let gm_floor = {$dev_floor}[gm]
let gmb_floor = {$dev_floor}[gmb]
let gds_floor = {$dev_floor}[gds]
let cg_floor = {$dev_floor}[cgg] + {$dev_floor}[cgsol] + {$dev_floor}[cgdol]
let cgs_floor = {$dev_floor}[cgs] + {$dev_floor}[cgsol]
let cjs_floor = {$dev_floor}[cjs]
let gds_floor_feed = {$dev_floor_feed}[gds]
let cjd_floor_feed = {$dev_floor_feed}[cjd]
let gm_floor_top = {$dev_floor_top}[gm]
let gmb_floor_top = {$dev_floor_top}[gmb]
let gds_floor_top = {$dev_floor_top}[gds]
let cg_floor_top = {$dev_floor_top}[cgg] + {$dev_floor_top}[cgsol] + {$dev_floor_top}[cgdol]
let cjd_floor_top = {$dev_floor_top}[cjd]
let cjs_floor_top = {$dev_floor_top}[cjs]
let gm_floor_bottom = {$dev_floor_bottom}[gm]
let gds_floor_bottom = {$dev_floor_bottom}[gds]
let cg_floor_bottom = {$dev_floor_bottom}[cgg] + {$dev_floor_bottom}[cgsol] + {$dev_floor_bottom}[cgdol]
let cjd_floor_bottom = {$dev_floor_bottom}[cjd]
let gm_refill = {$dev_refill}[gm]
let gds_refill = {$dev_refill}[gds]
let cg_refill = {$dev_refill}[cgg] + {$dev_refill}[cgsol] + {$dev_refill}[cgdol]
let cjd_refill = {$dev_refill}[cjd]
let g_preset = {$dev_preset}[gm] + {$dev_preset}[gmb] + {$dev_preset}[gds]
let c_preset = {$dev_preset}[cgs] + {$dev_preset}[cgsol] + {$dev_preset}[cjs]
let cg_fb = {$dev_ea_fb}[cgg] + {$dev_ea_fb}[cgsol] + {$dev_ea_fb}[cgdol]
meas tran gm_floor_dip find gm_floor at=t_dip
meas tran gmb_floor_dip find gmb_floor at=t_dip
meas tran gds_floor_dip find gds_floor at=t_dip
meas tran cg_floor_dip find cg_floor at=t_dip
meas tran cgs_floor_dip find cgs_floor at=t_dip
meas tran cjs_floor_dip find cjs_floor at=t_dip
meas tran gds_floor_feed_dip find gds_floor_feed at=t_dip
meas tran cjd_floor_feed_dip find cjd_floor_feed at=t_dip
meas tran gm_floor_top_dip find gm_floor_top at=t_dip
meas tran gmb_floor_top_dip find gmb_floor_top at=t_dip
meas tran gds_floor_top_dip find gds_floor_top at=t_dip
meas tran cg_floor_top_dip find cg_floor_top at=t_dip
meas tran cjd_floor_top_dip find cjd_floor_top at=t_dip
meas tran cjs_floor_top_dip find cjs_floor_top at=t_dip
meas tran gm_floor_bottom_dip find gm_floor_bottom at=t_dip
meas tran gds_floor_bottom_dip find gds_floor_bottom at=t_dip
meas tran cg_floor_bottom_dip find cg_floor_bottom at=t_dip
meas tran cjd_floor_bottom_dip find cjd_floor_bottom at=t_dip
meas tran gm_refill_dip find gm_refill at=t_dip
meas tran gds_refill_dip find gds_refill at=t_dip
meas tran cg_refill_dip find cg_refill at=t_dip
meas tran cjd_refill_dip find cjd_refill at=t_dip
meas tran g_preset_dip find g_preset at=t_dip
meas tran c_preset_dip find c_preset at=t_dip
meas tran cg_fb_dip find cg_fb at=t_dip

* the same path at rest, where the offset may hold the mirror off
meas tran c_sense_rest find c_sense at=1.9u
meas tran gds_detector_rest find gds_detector at=1.9u
meas tran gm19_rest find gm19 at=1.9u
meas tran gds19_rest find gds19 at=1.9u
meas tran gdsoff_rest find gdsoff at=1.9u
meas tran gm20_rest find gm20 at=1.9u
meas tran gm_floor_rest find gm_floor at=1.9u
meas tran gmb_floor_rest find gmb_floor at=1.9u
meas tran gds_floor_rest find gds_floor at=1.9u

* mim capacitors from their geometry, 1.5 fF/um2 and 40 aF/um of edge
let cf = 44.7*44.7*1.5e-15 + 4*44.7*40e-18
let cr = 36.5*36.5*1.5e-15 + 4*36.5*40e-18
let cc = 81.6*81.6*1.5e-15 + 4*81.6*40e-18
let cff = 51.6*51.6*1.5e-15 + 4*51.6*40e-18
let cl = 365.15*365.15*1.5e-15 + 4*365.15*40e-18
let c_rail = 73*73*1.5e-15 + 4*73*40e-18
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  let t_dip_ns = 1e9*(t_dip - 2u)
  let gm_detector_rest_us = 1e6*gm_detector_rest
  let gm_detector_dip_us = 1e6*gm_detector_dip
  let gm19_dip_us = 1e6*gm19_dip
  let gm20_dip_us = 1e6*gm20_dip
  let r20_dip_kohm = 1e-3/gds20_dip
  let gmp_dip_ms = 1e3*gmp_dip
  let cgd_pass_pf = 1e12*(cgd_dip + cgdol_dip)
  let cgs_pass_pf = 1e12*(cgs_dip + cgsol_dip)
  let cf_pf = 1e12*cf
  let cr_pf = 1e12*cr
  let cc_pf = 1e12*cc
  let cff_pf = 1e12*cff
  let cl_pf = 1e12*cl
  let gate_drain_zero_mhz = 1e-6*gmp_dip/(2*pi*1e-12*cgd_pass_pf)
  let miller_zero_mhz = 1e-6*gmp_dip/(2*pi*(cc + 1e-12*cgd_pass_pf))

  * detector path with m18's source held, the sense node's high-pass well below the dip
  * the follower's gate taken as held, its source conductance loads d18
  let coupling = cf/(cf + c_sense_dip + c_preset_dip)
  let g_floor = gm_floor_dip + gmb_floor_dip + gds_floor_dip
  let g_d18 = gm19_dip + gds19_dip + gds_detector_dip + gdsoff_dip + g_floor
  let gd_ms = 1e3*coupling*gm_detector_dip*gm20_dip/g_d18
  let gi_ms = 1e3*coupling*gm_detector_dip*(gm24_dip/g_d18)*gm26_dip/(gm25_dip + gds25_dip + gds24_dip)

  * the same before the step, where xmoffn holds the mirror off
  let g_floor_rest = gm_floor_rest + gmb_floor_rest + gds_floor_rest
  let g_d18_rest = gm19_rest + gds19_rest + gds_detector_rest + gdsoff_rest + g_floor_rest
  let gd_rest_us = 1e6*cf/(cf + c_sense_rest)*gm_detector_rest*gm20_rest/g_d18_rest
  let gm19_rest_us = 1e6*gm19_rest
  let g_floor_rest_us = 1e6*g_floor_rest
  let g_floor_dip_us = 1e6*g_floor

  * the amplifier's transconductance from fb into the gate
  let gm_ea_us = 1e6*2*gm_fb_dip*gm_ref_dip/(gm_fb_dip + gm_ref_dip)
  let cg_fb_pf = 1e12*cg_fb_dip

  * the rail's low-frequency conductance, its shunt loop included
  let g_rail_us = 1e6*(gds_rail_feed_dip + gds_refill_dip + gds_shunt_dip + gm_rail_sense_dip*(1 + gm_shunt_dip/gm_shunt_diode_dip))
  let c_rail_pf = 1e12*c_rail

  * every capacitance on the gate, with cc and the 60 fF wiring estimate of colza_pass
  let cg_pass = cgs_dip + cgsol_dip + cgd_dip + cgdol_dip
  let cg_drains = cjd20_dip + cjd23_dip + cjd_out_p_dip + cjd_out_n_dip + cjd_up_dip + cjd_down_dip
  let cg_pf = 1e12*(cc + cg_pass + cg_drains + cg_limit_dip + cg_replica_dip + 60e-15)
  let g_gate_us = 1e6*(gds20_dip + gds23_dip + gds_out_p_dip + gds_out_n_dip + gds_up_dip + gds_down_dip)
  let g_out_us = 1e6*(gdsp_dip + gds26_dip)

  echo "t_dip_ns = $&t_dip_ns"
  echo "gm_detector_rest_us = $&gm_detector_rest_us"
  echo "gm_detector_dip_us = $&gm_detector_dip_us"
  echo "gm19_dip_us = $&gm19_dip_us"
  echo "gm20_dip_us = $&gm20_dip_us"
  echo "r20_dip_kohm = $&r20_dip_kohm"
  echo "gmp_dip_ms = $&gmp_dip_ms"
  echo "cgd_pass_pf = $&cgd_pass_pf"
  echo "cgs_pass_pf = $&cgs_pass_pf"
  echo "cf_pf = $&cf_pf"
  echo "cr_pf = $&cr_pf"
  echo "cc_pf = $&cc_pf"
  echo "cff_pf = $&cff_pf"
  echo "cl_pf = $&cl_pf"
  echo "gate_drain_zero_mhz = $&gate_drain_zero_mhz"
  echo "miller_zero_mhz = $&miller_zero_mhz"
  echo "gd_ms = $&gd_ms"
  echo "gi_ms = $&gi_ms"
  echo "gd_rest_us = $&gd_rest_us"
  echo "gm19_rest_us = $&gm19_rest_us"
  echo "g_floor_rest_us = $&g_floor_rest_us"
  echo "g_floor_dip_us = $&g_floor_dip_us"
  echo "gm_ea_us = $&gm_ea_us"
  echo "cg_fb_pf = $&cg_fb_pf"
  echo "g_rail_us = $&g_rail_us"
  echo "c_rail_pf = $&c_rail_pf"
  echo "cg_pf = $&cg_pf"
  echo "g_gate_us = $&g_gate_us"
  echo "g_out_us = $&g_out_us"
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
