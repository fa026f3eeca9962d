.subckt colza_pass vin vss vout drain gate fb

* pass device
xmp drain gate vin vin sg13_hv_pmos w=1600u l=0.45u ng=160 $ 25 mA at 0.4 V drop, gate at 0.15 V, ss, -40 and 85 C

* miller capacitor
xcc vout gate cap_cmim w=81.6u l=81.6u $ 10 pF, beta gm over cc near 210 kHz with the ota's 26 uS
xcff vout fb cap_cmim w=51.6u l=51.6u $ 4 pF feed-forward across the top half, its lead cancels the ota's lag near the supply-rejection dip

* feedback divider
xrtop vout fb vss rhigh w=4u l=70u $ 24 kohm, 25 uA minimum pass current; 280 um2 for matching
xrbot fb vss vss rhigh w=4u l=70u $ same geometry as the top half, so the ratio tracks

* estimated wiring
cw_gate gate vss 60f
cw_fb fb vss 5f
cw_drain drain vss 150f
.ends
