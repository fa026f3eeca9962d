.subckt colza_ea vin vss en vref fb gate ibias en_hv

* enable level shifter
xshift_pull en_n vss vin vin sg13_hv_pmos w=0.5u l=10u ng=1 ; narrow and long, so a 1.08 V en still wins at ss, -40 C, 2.0 V, yet en_n rises within 0.2 us
xshift_in en_n en vss vss sg13_hv_nmos w=4u l=0.5u ng=1 ; several times the pull-up even at Vgs 1.08 V
xinverter_p en_hv en_n vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ; minimum size, drives gates only
xinverter_n en_hv en_n vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, drives gates only
xbuffer_p en_off en_hv vin vin sg13_hv_pmos w=1u l=0.45u ng=1 ; buffer, keeps the slow shifter node light so that disable is fast
xbuffer_n en_off en_hv vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; buffer, keeps the slow shifter node light so that disable is fast

* constant-gm bias
xbias_p1 nbias pbias vin vin sg13_hv_pmos w=20u l=2u ng=2 ; 1 uA unit, near weak inversion so that copies saturate at 0.1 V
xbias_p2 pbias pbias vin vin sg13_hv_pmos w=20u l=2u ng=2 ; equal to xbias_p1
xbias_n1 nbias nbias vss vss sg13_hv_nmos w=16u l=2u ng=2 ; weak inversion at 1 uA
xbias_n2 pbias nbias bias_resistor vss sg13_hv_nmos w=64u l=2u ng=8 ; four times xbias_n1 sets n UT ln 4 across the resistor
xbias_r bias_resistor vss vss rppd w=0.5u l=88u b=0 ; rppd for its small temperature drift, sets about 1 uA

* bias start-up and disable
xstart_pull startup en_off vin vin sg13_hv_pmos w=0.5u l=80u ng=1 ; tens of nA, far below the kill device
xstart_kick pbias startup vss vss sg13_hv_nmos w=1u l=1u ng=1 ; pulls the mirror on from the zero state
xstart_kill startup nbias vss vss sg13_hv_nmos w=16u l=2u ng=2 ; copy of xbias_n1, holds startup low once alive
xstart_off startup en_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, a switch
xbias_off_p pbias en_hv vin vin sg13_hv_pmos w=0.5u l=0.45u ng=1 ; minimum size, a switch
xbias_off_n nbias en_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, a switch

* ota tail and input pair
xtail tail pbias vin vin sg13_hv_pmos w=44u l=2u ng=4 ; 2.2 uA sets Gm, wide for the 0.15 V left at ss, -40 C
xinput_ref load_a vref tail tail sg13_hv_pmos w=96u l=1u ng=8 ; 96 um2 for 0.65 mV sigma, wide for weak inversion and Gm
xinput_soft load_a soft tail tail sg13_hv_pmos w=48u l=1u ng=4 ; soft-start side, matching not needed
xinput_fb load_b fb tail tail sg13_hv_pmos w=96u l=1u ng=8 ; equal to xinput_ref

* ota mirrors
xload_a load_a load_a vss vss sg13_hv_nmos w=14u l=7u ng=2 ; moderate inversion and 98 um2 keep its offset at the input near 0.65 mV
xload_b load_b load_b vss vss sg13_hv_nmos w=14u l=7u ng=2 ; equal to xload_a
xcopy_a mirror_p load_a vss vss sg13_hv_nmos w=14u l=7u ng=2 ; 1:1 copy of side a
xmirror_p mirror_p mirror_p vin vin sg13_hv_pmos w=12u l=4u ng=2 ; moderate inversion, long for output resistance
xout_p gate mirror_p vin vin sg13_hv_pmos w=12u l=4u ng=2 ; output source, long for gain
xout_n gate load_b vss vss sg13_hv_nmos w=14u l=7u ng=2 ; output sink, long for gain

* slew boost detectors
xsense_down_p sense_down mirror_p vin vin sg13_hv_pmos w=12u l=4u ng=2 ; copies side a
xsense_down_n sense_down load_b vss vss sg13_hv_nmos w=3.5u l=7u ng=1 ; copies 1/4 of side b, so the excess starts at a 4:1 split
xsense_up_p sense_up mirror_p vin vin sg13_hv_pmos w=3u l=4u ng=1 ; copies 1/4 of side a
xsense_up_n sense_up load_b vss vss sg13_hv_nmos w=14u l=7u ng=2 ; copies side b, so the excess starts at a 4:1 split

* slew boost down
xdown_sense_diode sense_down sense_down vin vin sg13_hv_pmos w=1u l=1u ng=1 ; carries only the excess, zero at rest
xdown_gain down_diode sense_down vin vin sg13_hv_pmos w=10u l=1u ng=2 ; times 10
xdown_diode down_diode down_diode vss vss sg13_hv_nmos w=2u l=0.5u ng=1 ; times 20 into xdown_out
xdown_out gate down_diode vss vss sg13_hv_nmos w=40u l=0.5u ng=4 ; 50 uA peak, saturated down to 0.15 V

* slew boost up
* the replica in series limits the boost to 1/16 of the pass current, so it fades as the pass device turns off
* and cannot throw the gate to vin and start a relaxation cycle at light load
xup_sense_diode sense_up sense_up vss vss sg13_hv_nmos w=1u l=1u ng=1 ; carries only the excess, zero at rest
xup_gain up_diode sense_up vss vss sg13_hv_nmos w=15u l=1u ng=3 ; times 15
xup_diode up_diode up_diode vin vin sg13_hv_pmos w=4u l=0.5u ng=1 ; times 25 into xup_out
xup_out gate up_diode up_source vin sg13_hv_pmos w=100u l=0.5u ng=10 ; 50 uA peak, the extra fifth makes up for the drop across xup_limit
xup_limit up_source gate vin vin sg13_hv_pmos w=100u l=0.45u ng=10 ; 1/16 replica of the pass device

* soft-start ramps
xsoft_source soft pbias vin vin sg13_hv_pmos w=1u l=2u ng=1 ; about 60 nA
xsoft_cap soft vss cap_cmim w=24.5u l=24.5u ; sets the 9 us ramp with xsoft_source
xsoft_off soft en_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, discharge switch
xlate_source soft_late pbias vin vin sg13_hv_pmos w=1u l=2u ng=1 ; equal to xsoft_source
xlate_cap soft_late vss cap_cmim w=34.65u l=34.65u ; twice xsoft_cap, so soft_late crosses vref when soft reaches 2 vref
xlate_off soft_late en_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; minimum size, discharge switch

* ibias steering
xsteer_source steer pbias vin vin sg13_hv_pmos w=20u l=2u ng=2 ; 1 uA for the detector
xsteer_on ibias vref steer steer sg13_hv_pmos w=16u l=1u ng=2 ; wide to keep its source low at ss, -40 C
xsteer_dump vss soft_late steer steer sg13_hv_pmos w=16u l=1u ng=2 ; takes the current until soft_late passes vref
xsteer_off ibias en_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 ; empties the detector bias at once when disabled, so the detector disarms fast

* gate pull-up
xgate_off gate en_hv vin vin sg13_hv_pmos w=4u l=0.45u ng=1 ; holds the pass device off

.ends
