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
xea vin 0 en vref fb gate ibias colza_ea
xpass vin 0 vout vout gate fb colza_pass
xfda vin 0 vout inject fda_gate ibias colza_fda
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

* cf and cc from their geometry, 1.5 fF/um2 and 40 aF/um of edge
let cf = 36.5*36.5*1.5e-15 + 4*36.5*40e-18
let cc = 81.6*81.6*1.5e-15 + 4*81.6*40e-18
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
  echo "lhp_zero_mhz = $&lhp_zero_mhz"
  echo "gate_drain_zero_mhz = $&gate_drain_zero_mhz"
  echo "miller_zero_mhz = $&miller_zero_mhz"
else
  echo "no figure: vout $&vpre V, detector bias $&ibias_pre V before the step"
end
.endc
.end
