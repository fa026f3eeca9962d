.subckt colza_fda vin vss vout inject gate ibias en_hv

* bias from the error amplifier
xmnb ibias ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 $ 1 uA diode in weak inversion
xmnc bp ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 $ copies 1 uA into the pmos diode
xmpb bp bp vin vin sg13_hv_pmos w=40u l=1u ng=4 $ 1 uA diode, deep weak inversion for an exponential detector

* overshoot detector held off until the bias arrives
* the error amplifier sends no bias during its soft-start, and without the
* clamp the rising output coupled through cr turns the reverse path on
xarm_sense disarm ibias vss vss sg13_hv_nmos w=60u l=1u ng=6 $ 3 uA copy outweighs the pull-up once armed
xarm_pull disarm vss vin vin sg13_hv_pmos w=0.5u l=20u $ well under the 3 uA copy at every corner, flips disarm once the bias is emptied
xclamp_n sn disarm vss vss sg13_hv_nmos w=1u l=0.45u $ holds the overshoot detector off

* local rail for the dip detector, held from vss
* m18 sees a dip as a rise of its source-gate voltage, so its source must not follow vin
xrail_feed vrail bp vin vin sg13_hv_pmos w=320u l=1u ng=32 $ 8 uA copy of the pmos diode, 0.22 V across it at ss, -40 C and 1.6 V
xrail_ref_feed rail_ref bp vin vin sg13_hv_pmos w=40u l=1u ng=4 $ 1 uA into the rail's reference diode
xrail_ref rail_ref rail_ref vss vss sg13_hv_nmos w=20u l=1u ng=2 $ one vgs from vss, the rail sits one vsg above it
xrail_sense shunt_gate rail_ref vrail vrail sg13_hv_pmos w=20u l=1u ng=2 $ conducts as the rail rises past rail_ref
xrail_sense_diode shunt_gate shunt_gate vss vss sg13_hv_nmos w=2u l=1u $ low impedance, keeps the shunt loop single-pole
xrail_shunt vrail shunt_gate vss vss sg13_hv_nmos w=40u l=1u ng=4 $ x20, takes what m18 leaves of the 16 uA
xrail_cap vrail vss cap_cmim w=73u l=73u $ 8 pF, carries m18's first peak with a few mV of sag

* dip detector on the rail
xmnd bd ibias vss vss sg13_hv_nmos w=20u l=1u ng=2 $ copies 1 uA into the rail's diode
xmpd bd bd vrail vrail sg13_hv_pmos w=40u l=1u ng=4 $ 1 uA diode on the rail, the baseline of sp
xcf sp vout cap_cmim w=44.7u l=44.7u $ cf, 3 pF, large against the detector's gate
xrbp sp bd vss rhigh w=0.5u l=333u $ 1 Mohm, 3 us with cf, flat across the 500 ns ramp
xsp_preset vin disarm sp vss sg13_hv_nmos w=1u l=0.45u $ lifts sp while unbiased, so the rail's rise finds m18 off
xm18 d18 sp vrail vrail sg13_hv_pmos w=80u l=1u ng=8 $ twice the diode, 2 uA at rest
xmoffn d18 ibias vss vss sg13_hv_nmos w=60u l=1u ng=6 $ 3 uA offset holds the mirror off below a 15 mV dip
xdip_clamp d18 en_low vss vss sg13_hv_nmos w=1u l=0.45u $ disabled from en itself, not from the bias's decay
xen_inv_p en_low en_hv vin vin sg13_hv_pmos w=1u l=0.45u $ minimum size, drives one clamp
xen_inv_n en_low en_hv vss vss sg13_hv_nmos w=0.5u l=0.45u $ minimum size, drives one clamp
* d18 held just under the mirror's conduction, so a dip need not first charge it from vss
xfloor vin floor_gate d18 vss sg13_hv_nmos w=2u l=1u $ follower, gives up its 1 uA as m18 passes the offset
xfloor_feed floor_gate bp vin vin sg13_hv_pmos w=40u l=1u ng=4 $ 1 uA
xfloor_top floor_gate floor_gate floor_mid vss sg13_hv_nmos w=120u l=1u ng=12 $ 60 times the follower, sets d18 about 150 mV under floor_mid
xfloor_bottom floor_mid floor_mid vss vss sg13_hv_nmos w=100u l=0.45u ng=10 $ m19 at a hundredth of the density, well under 0.1 uA into the gate at rest
xm19 d18 d18 vss vss sg13_hv_nmos w=1u l=0.45u $ mirror input, small and short to keep d18 fast
xm20 gate d18 vss vss sg13_hv_nmos w=20u l=0.45u ng=4 $ x20 gate pull-down, short so that its gate loads d18 lightly
xm24 dinj d18 vss vss sg13_hv_nmos w=2u l=0.45u $ x2 copy for the injection
xm25 dinj dinj vin vin sg13_hv_pmos w=4u l=0.45u $ turns the copy round towards vin
xm26 inject dinj vin vin sg13_hv_pmos w=40u l=0.45u ng=4 $ x10 again, x20 class-b injection into vout
xrail_refill vrail dinj vin vin sg13_hv_pmos w=2u l=0.45u $ x0.5 of the copy, gives back to the rail what m18 draws past the offset

* overshoot detector and reverse path
xcr sn vout cap_cmim w=36.5u l=36.5u $ 2 pF, same coupling as cf
xrbn sn ibias vss rhigh w=0.5u l=500u $ 1.5 Mohm, same time constant as the dip side
xm21 d21 sn vss vss sg13_hv_nmos w=40u l=1u ng=4 $ twice the diode, 2 uA at rest
xmoffp d21 bp vin vin sg13_hv_pmos w=120u l=1u ng=12 $ 3 uA offset holds the mirror off below a 15 mV rise
xm22 d21 d21 vin vin sg13_hv_pmos w=2u l=1u $ mirror input, small to keep d21 fast
xm23 gate d21 rise_limit vin sg13_hv_pmos w=20u l=1u ng=2 $ x10 reverse path, pulls the gate up on an overshoot
xrise_replica rise_limit gate vin vin sg13_hv_pmos w=60u l=0.45u ng=6 $ 1/27 replica of the pass device, fades the pull-up as the pass current nears the load
xm27 dsnk d21 vin vin sg13_hv_pmos w=2u l=1u $ x1 copy for the sink from vout
xm28 dsnk dsnk vss vss sg13_hv_nmos w=2u l=1u $ turns the copy round towards vss
xm29 inject dsnk vss vss sg13_hv_nmos w=16u l=1u ng=2 $ x8 class-b sink from vout, brings the release back within 3 us with no load
.ends
