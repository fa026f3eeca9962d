colza-rail loop gain, Tian's two-run probe at the output and at fb
.include cells/colza_ea.sp
.include cells/colza_fda.sp
.include cells/colza_pass.sp
.include cells/colza_trim.sp
.include cells/colza_test.sp
.include cells/colza_ldo.sp

.include benches/sources.sp
ven en_src 0 {vdig}
ren en_src en 1k

* colza_ldo opened twice. At the output the pass drain and the detector's
* injection (drive) are parted from vout, which the divider, cc, cf, cr,
* the test cell and the load sense. At fb the trim's switch-tree output
* (fb_divider) is parted from the amplifier's input (fb). Wiring otherwise as in colza_ldo.
xea vin 0 en vref fb gate ibias en_hv colza_ea
xpass vin 0 vout drive gate colza_pass
xtrim vin 0 vdig vout fb_divider trim0 trim1 trim2 trim3 range range_hv colza_trim
xfda vin 0 vout drive gate ibias en_hv colza_fda
xtest vin 0 vdig vout vref thr_lo thr_hi test_en check fire0 fire1 fire2 fire3 fire4 clear uv_flag ov_flag fired colza_test

* probes, each a short at dc
voutput vout drive dc 0 ac 0
ioutput 0 drive dc 0 ac 0
vmain fb fb_divider dc 0 ac 0
imain 0 fb_divider dc 0 ac 0

* domain load
xcl vout 0 cap_cmim w=365.15u l=365.15u
iload vout 0 {iload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vout_dc = v(vout)
let ibias_dc = v(ibias)
echo "vout_dc_v = $&vout_dc"
echo "ibias_dc_v = $&ibias_dc"
if abs(vout_dc - 1.2) lt 0.036 and ibias_dc gt 0.3

  * break at the output
  alter voutput ac = 1
  ac dec 40 10 1g
  let vx_re = real(v(drive))
  let vx_im = imag(v(drive))
  let vy_re = real(v(vout))
  let vy_im = imag(v(vout))
  wrdata loop_output_voltage.txt vx_re vx_im vy_re vy_im
  alter voutput ac = 0
  alter ioutput ac = 1
  ac dec 40 10 1g
  let ip_re = real(i(voutput))
  let ip_im = imag(i(voutput))
  wrdata loop_output_current.txt ip_re ip_im
  alter ioutput ac = 0

  * break at fb
  alter vmain ac = 1
  ac dec 40 10 1g
  let vx_re = real(v(fb_divider))
  let vx_im = imag(v(fb_divider))
  let vy_re = real(v(fb))
  let vy_im = imag(v(fb))
  wrdata loop_main_voltage.txt vx_re vx_im vy_re vy_im
  alter vmain ac = 0
  alter imain ac = 1
  ac dec 40 10 1g
  let ip_re = real(i(vmain))
  let ip_im = imag(i(vmain))
  wrdata loop_main_current.txt ip_re ip_im
else
  echo "no figure: regulator not alive at the operating point"
end
.endc
.end
