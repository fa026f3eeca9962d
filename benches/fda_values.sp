colza-rail detector and pass device values during the load step
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp

.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

* wired as colza_ldo, with probes on the detector's outputs for its rest current
xea vin 0 en vref fb gate ibias en_hv colza_ea
xpass vin 0 vout vout gate fb colza_pass
xfda vin 0 vout inject fda_gate ibias en_hv colza_fda
xtest vin 0 vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test
vinject inject vout 0
vfda_gate fda_gate gate 0

* domain load and the step, edges at 2 and 8.5 us
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 pwl(0 0.1m 2u 0.1m 2.5u 20m 8.5u 20m 9u 0.1m)

.control
set num_threads=1
save v(vout) v(ibias)
+ @n.xfda.xm18.nsg13_hv_pmos[gm] @n.xfda.xm19.nsg13_hv_nmos[gm]
+ @n.xfda.xm20.nsg13_hv_nmos[gm] @n.xfda.xm20.nsg13_hv_nmos[gds]
+ @n.xpass.xmp.nsg13_hv_pmos[gm] @n.xpass.xmp.nsg13_hv_pmos[cgd] @n.xpass.xmp.nsg13_hv_pmos[cgs]
+ @n.xpass.xmp.nsg13_hv_pmos[cgdol] @n.xpass.xmp.nsg13_hv_pmos[cgsol]
+ @n.xpass.xmp.nsg13_hv_pmos[gds] @n.xpass.xmp.nsg13_hv_pmos[cjd] @n.xfda.xm18.nsg13_hv_pmos[gds]
+ @n.xfda.xm18.nsg13_hv_pmos[cgg] @n.xfda.xm18.nsg13_hv_pmos[cgsol]
+ @n.xfda.xm18.nsg13_hv_pmos[cgdol] @n.xfda.xm18.nsg13_hv_pmos[cjd] @n.xfda.xm19.nsg13_hv_nmos[gds]
+ @n.xfda.xm19.nsg13_hv_nmos[cgg] @n.xfda.xm19.nsg13_hv_nmos[cgsol]
+ @n.xfda.xm19.nsg13_hv_nmos[cgdol] @n.xfda.xm19.nsg13_hv_nmos[cjd]
+ @n.xfda.xmoffn.nsg13_hv_nmos[gds] @n.xfda.xmoffn.nsg13_hv_nmos[cjd]
+ @n.xfda.xm20.nsg13_hv_nmos[cgg] @n.xfda.xm20.nsg13_hv_nmos[cgsol]
+ @n.xfda.xm20.nsg13_hv_nmos[cgdol] @n.xfda.xm20.nsg13_hv_nmos[cjd] @n.xfda.xm24.nsg13_hv_nmos[gm]
+ @n.xfda.xm24.nsg13_hv_nmos[gds] @n.xfda.xm24.nsg13_hv_nmos[cgg] @n.xfda.xm24.nsg13_hv_nmos[cgsol]
+ @n.xfda.xm24.nsg13_hv_nmos[cgdol] @n.xfda.xm24.nsg13_hv_nmos[cjd] @n.xfda.xm25.nsg13_hv_pmos[gm]
+ @n.xfda.xm25.nsg13_hv_pmos[gds] @n.xfda.xm25.nsg13_hv_pmos[cgg] @n.xfda.xm25.nsg13_hv_pmos[cgsol]
+ @n.xfda.xm25.nsg13_hv_pmos[cgdol] @n.xfda.xm25.nsg13_hv_pmos[cjd] @n.xfda.xm26.nsg13_hv_pmos[gm]
+ @n.xfda.xm26.nsg13_hv_pmos[gds] @n.xfda.xm26.nsg13_hv_pmos[cgg] @n.xfda.xm26.nsg13_hv_pmos[cgsol]
+ @n.xfda.xm26.nsg13_hv_pmos[cgdol] @n.xfda.xm26.nsg13_hv_pmos[cjd] @n.xfda.xm21.nsg13_hv_nmos[cgg]
+ @n.xfda.xm21.nsg13_hv_nmos[cgsol] @n.xfda.xm21.nsg13_hv_nmos[cgdol]
+ @n.xfda.xm23.nsg13_hv_pmos[gds] @n.xfda.xm23.nsg13_hv_pmos[cjd] @n.xea.xinput_fb.nsg13_hv_pmos[gm]
+ @n.xea.xinput_ref.nsg13_hv_pmos[gm] @n.xea.xout_p.nsg13_hv_pmos[gds]
+ @n.xea.xout_p.nsg13_hv_pmos[cjd] @n.xea.xout_n.nsg13_hv_nmos[gds] @n.xea.xout_n.nsg13_hv_nmos[cjd]
+ @n.xea.xup_out.nsg13_hv_pmos[gds] @n.xea.xup_out.nsg13_hv_pmos[cjd]
+ @n.xea.xdown_sense_diode.nsg13_hv_pmos[gm] @n.xea.xdown_sense_diode.nsg13_hv_pmos[cgg]
+ @n.xea.xdown_sense_diode.nsg13_hv_pmos[cgsol] @n.xea.xdown_sense_diode.nsg13_hv_pmos[cgdol]
+ @n.xea.xdown_sense_diode.nsg13_hv_pmos[cjd] @n.xea.xdown_gain.nsg13_hv_pmos[gm]
+ @n.xea.xdown_gain.nsg13_hv_pmos[cgg] @n.xea.xdown_gain.nsg13_hv_pmos[cgsol]
+ @n.xea.xdown_gain.nsg13_hv_pmos[cgdol] @n.xea.xdown_gain.nsg13_hv_pmos[cjd]
+ @n.xea.xdown_diode.nsg13_hv_nmos[gm] @n.xea.xdown_diode.nsg13_hv_nmos[cgg]
+ @n.xea.xdown_diode.nsg13_hv_nmos[cgsol] @n.xea.xdown_diode.nsg13_hv_nmos[cgdol]
+ @n.xea.xdown_diode.nsg13_hv_nmos[cjd] @n.xea.xdown_out.nsg13_hv_nmos[gm]
+ @n.xea.xdown_out.nsg13_hv_nmos[gds] @n.xea.xdown_out.nsg13_hv_nmos[cgg]
+ @n.xea.xdown_out.nsg13_hv_nmos[cgsol] @n.xea.xdown_out.nsg13_hv_nmos[cgdol]
+ @n.xea.xdown_out.nsg13_hv_nmos[cjd]
+ @n.xea.xup_limit.nsg13_hv_pmos[cgg] @n.xea.xup_limit.nsg13_hv_pmos[cgsol] @n.xea.xup_limit.nsg13_hv_pmos[cgdol]
+ @n.xfda.xrise_replica.nsg13_hv_pmos[cgg] @n.xfda.xrise_replica.nsg13_hv_pmos[cgsol] @n.xfda.xrise_replica.nsg13_hv_pmos[cgdol]
tran 1n 3u
meas tran vpre avg v(vout) from=1.5u to=2u
meas tran ibias_pre find v(ibias) at=1.9u
meas tran t_dip min_at v(vout) from=2u to=2.5u
let gm18 = @n.xfda.xm18.nsg13_hv_pmos[gm]
let gm19 = @n.xfda.xm19.nsg13_hv_nmos[gm]
let gm20 = @n.xfda.xm20.nsg13_hv_nmos[gm]
let gds20 = @n.xfda.xm20.nsg13_hv_nmos[gds]
let gmp = @n.xpass.xmp.nsg13_hv_pmos[gm]
let cgd = @n.xpass.xmp.nsg13_hv_pmos[cgd]
let cgs = @n.xpass.xmp.nsg13_hv_pmos[cgs]
let cgdol = @n.xpass.xmp.nsg13_hv_pmos[cgdol]
let cgsol = @n.xpass.xmp.nsg13_hv_pmos[cgsol]
meas tran gm18_rest find gm18 at=1.9u
meas tran gm18_dip find gm18 at=t_dip
meas tran gm19_dip find gm19 at=t_dip
meas tran gm20_dip find gm20 at=t_dip
meas tran gds20_dip find gds20 at=t_dip
meas tran gmp_dip find gmp at=t_dip
meas tran cgd_dip find cgd at=t_dip
meas tran cgs_dip find cgs at=t_dip
meas tran cgdol_dip find cgdol at=t_dip
meas tran cgsol_dip find cgsol at=t_dip

* the rest of the detector loop, the injection mirror and the amplifier's output
let gdsp = @n.xpass.xmp.nsg13_hv_pmos[gds]
let cjdp = @n.xpass.xmp.nsg13_hv_pmos[cjd]
let gds18 = @n.xfda.xm18.nsg13_hv_pmos[gds]
let cg18 = @n.xfda.xm18.nsg13_hv_pmos[cgg] + @n.xfda.xm18.nsg13_hv_pmos[cgsol] + @n.xfda.xm18.nsg13_hv_pmos[cgdol]
let cjd18 = @n.xfda.xm18.nsg13_hv_pmos[cjd]
let gds19 = @n.xfda.xm19.nsg13_hv_nmos[gds]
let cg19 = @n.xfda.xm19.nsg13_hv_nmos[cgg] + @n.xfda.xm19.nsg13_hv_nmos[cgsol] + @n.xfda.xm19.nsg13_hv_nmos[cgdol]
let cjd19 = @n.xfda.xm19.nsg13_hv_nmos[cjd]
let gdsoff = @n.xfda.xmoffn.nsg13_hv_nmos[gds]
let cjdoff = @n.xfda.xmoffn.nsg13_hv_nmos[cjd]
let cg20 = @n.xfda.xm20.nsg13_hv_nmos[cgg] + @n.xfda.xm20.nsg13_hv_nmos[cgsol] + @n.xfda.xm20.nsg13_hv_nmos[cgdol]
let cjd20 = @n.xfda.xm20.nsg13_hv_nmos[cjd]
let gm24 = @n.xfda.xm24.nsg13_hv_nmos[gm]
let gds24 = @n.xfda.xm24.nsg13_hv_nmos[gds]
let cg24 = @n.xfda.xm24.nsg13_hv_nmos[cgg] + @n.xfda.xm24.nsg13_hv_nmos[cgsol] + @n.xfda.xm24.nsg13_hv_nmos[cgdol]
let cjd24 = @n.xfda.xm24.nsg13_hv_nmos[cjd]
let gm25 = @n.xfda.xm25.nsg13_hv_pmos[gm]
let gds25 = @n.xfda.xm25.nsg13_hv_pmos[gds]
let cg25 = @n.xfda.xm25.nsg13_hv_pmos[cgg] + @n.xfda.xm25.nsg13_hv_pmos[cgsol] + @n.xfda.xm25.nsg13_hv_pmos[cgdol]
let cjd25 = @n.xfda.xm25.nsg13_hv_pmos[cjd]
let gm26 = @n.xfda.xm26.nsg13_hv_pmos[gm]
let gds26 = @n.xfda.xm26.nsg13_hv_pmos[gds]
let cg26 = @n.xfda.xm26.nsg13_hv_pmos[cgg] + @n.xfda.xm26.nsg13_hv_pmos[cgsol] + @n.xfda.xm26.nsg13_hv_pmos[cgdol]
let cjd26 = @n.xfda.xm26.nsg13_hv_pmos[cjd]
let cg21 = @n.xfda.xm21.nsg13_hv_nmos[cgg] + @n.xfda.xm21.nsg13_hv_nmos[cgsol] + @n.xfda.xm21.nsg13_hv_nmos[cgdol]
let gds23 = @n.xfda.xm23.nsg13_hv_pmos[gds]
let cjd23 = @n.xfda.xm23.nsg13_hv_pmos[cjd]
let gm_fb = @n.xea.xinput_fb.nsg13_hv_pmos[gm]
let gm_ref = @n.xea.xinput_ref.nsg13_hv_pmos[gm]
let gds_out_p = @n.xea.xout_p.nsg13_hv_pmos[gds]
let cjd_out_p = @n.xea.xout_p.nsg13_hv_pmos[cjd]
let gds_out_n = @n.xea.xout_n.nsg13_hv_nmos[gds]
let cjd_out_n = @n.xea.xout_n.nsg13_hv_nmos[cjd]
let gds_up = @n.xea.xup_out.nsg13_hv_pmos[gds]
let cjd_up = @n.xea.xup_out.nsg13_hv_pmos[cjd]
let gm_sense = @n.xea.xdown_sense_diode.nsg13_hv_pmos[gm]
let cg_sense = @n.xea.xdown_sense_diode.nsg13_hv_pmos[cgg] + @n.xea.xdown_sense_diode.nsg13_hv_pmos[cgsol] + @n.xea.xdown_sense_diode.nsg13_hv_pmos[cgdol]
let cjd_sense = @n.xea.xdown_sense_diode.nsg13_hv_pmos[cjd]
let gm_gain = @n.xea.xdown_gain.nsg13_hv_pmos[gm]
let cg_gain = @n.xea.xdown_gain.nsg13_hv_pmos[cgg] + @n.xea.xdown_gain.nsg13_hv_pmos[cgsol] + @n.xea.xdown_gain.nsg13_hv_pmos[cgdol]
let cjd_gain = @n.xea.xdown_gain.nsg13_hv_pmos[cjd]
let gm_diode = @n.xea.xdown_diode.nsg13_hv_nmos[gm]
let cg_diode = @n.xea.xdown_diode.nsg13_hv_nmos[cgg] + @n.xea.xdown_diode.nsg13_hv_nmos[cgsol] + @n.xea.xdown_diode.nsg13_hv_nmos[cgdol]
let cjd_diode = @n.xea.xdown_diode.nsg13_hv_nmos[cjd]
let gm_down = @n.xea.xdown_out.nsg13_hv_nmos[gm]
let gds_down = @n.xea.xdown_out.nsg13_hv_nmos[gds]
let cg_down = @n.xea.xdown_out.nsg13_hv_nmos[cgg] + @n.xea.xdown_out.nsg13_hv_nmos[cgsol] + @n.xea.xdown_out.nsg13_hv_nmos[cgdol]
let cjd_down = @n.xea.xdown_out.nsg13_hv_nmos[cjd]
let cg_limit = @n.xea.xup_limit.nsg13_hv_pmos[cgg] + @n.xea.xup_limit.nsg13_hv_pmos[cgsol] + @n.xea.xup_limit.nsg13_hv_pmos[cgdol]
let cg_replica = @n.xfda.xrise_replica.nsg13_hv_pmos[cgg] + @n.xfda.xrise_replica.nsg13_hv_pmos[cgsol] + @n.xfda.xrise_replica.nsg13_hv_pmos[cgdol]
meas tran gdsp_dip find gdsp at=t_dip
meas tran cjdp_dip find cjdp at=t_dip
meas tran gds18_dip find gds18 at=t_dip
meas tran cg18_dip find cg18 at=t_dip
meas tran cjd18_dip find cjd18 at=t_dip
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

* cf, cc and the load from their geometry, 1.5 fF/um2 and 40 aF/um of edge
let cf = 36.5*36.5*1.5e-15 + 4*36.5*40e-18
let cc = 81.6*81.6*1.5e-15 + 4*81.6*40e-18
let cl = 365.15*365.15*1.5e-15 + 4*365.15*40e-18
if abs(vpre - 1.2) lt 0.036 and ibias_pre gt 0.3
  let t_dip_ns = 1e9*(t_dip - 2u)
  let gm18_rest_us = 1e6*gm18_rest
  let gm18_dip_us = 1e6*gm18_dip
  let gm19_dip_us = 1e6*gm19_dip
  let gm20_dip_us = 1e6*gm20_dip
  let r20_dip_kohm = 1e-3/gds20_dip
  let gmp_dip_ms = 1e3*gmp_dip
  let cgd_pass_pf = 1e12*(cgd_dip + cgdol_dip)
  let cgs_pass_pf = 1e12*(cgs_dip + cgsol_dip)
  let cf_pf = 1e12*cf
  let cc_pf = 1e12*cc
  let cl_pf = 1e12*cl
  let lhp_zero_mhz = 1e-6/(2*pi*r20_dip_kohm*1e3*cf)
  let gate_drain_zero_mhz = 1e-6*gmp_dip/(2*pi*1e-12*cgd_pass_pf)
  let miller_zero_mhz = 1e-6*gmp_dip/(2*pi*(cc + 1e-12*cgd_pass_pf))
  echo "t_dip_ns = $&t_dip_ns"
  echo "gm18_rest_us = $&gm18_rest_us"
  echo "gm18_dip_us = $&gm18_dip_us"
  echo "gm19_dip_us = $&gm19_dip_us"
  echo "gm20_dip_us = $&gm20_dip_us"
  echo "r20_dip_kohm = $&r20_dip_kohm"
  echo "gmp_dip_ms = $&gmp_dip_ms"
  echo "cgd_pass_pf = $&cgd_pass_pf"
  echo "cgs_pass_pf = $&cgs_pass_pf"
  echo "cf_pf = $&cf_pf"
  echo "cc_pf = $&cc_pf"
  echo "cl_pf = $&cl_pf"
  echo "lhp_zero_mhz = $&lhp_zero_mhz"
  echo "gate_drain_zero_mhz = $&gate_drain_zero_mhz"
  echo "miller_zero_mhz = $&miller_zero_mhz"
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
