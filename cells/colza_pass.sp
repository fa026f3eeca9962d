.subckt colza_pass vin vss vout drain gate

* pass device
xmp drain gate vin vin sg13_hv_pmos w=1600u l=0.45u ng=160 $ 25 mA at 0.4 V drop, gate at 0.15 V, ss, -40 and 85 C

* miller capacitor
xcc vout gate cap_cmim w=81.6u l=81.6u $ 10 pF, beta gm over cc near 210 kHz with the ota's 26 uS

* estimated wiring
cw_gate gate vss 60f
cw_drain drain vss 150f
.ends
