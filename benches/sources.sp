* supply at the corner's input voltage, and the static pins
vin vin 0 {vdd}
.include benches/pins.sp
.include benches/trim_code.sp
