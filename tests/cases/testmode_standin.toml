name = "testmode_standin"
kind = "models"
kit = "ihp-sg13g2"
[models]
no_liberty = "a behavioural stand-in for the regulator, to check the test-mode deck"
[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 27
params = {vdig = 1.2}
[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.6
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vdig = 1.08}
[[corner]]
name = "fast_hot"
process = "ff"
vdd = 2.0
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vdig = 1.32}
[library]
cells = ["colza_ldo"]
schematic = "tests/cases/{cell}_standin.sp"
[[bench]]
name = "testmode"
deck = "benches/testmode.sp"
[[spec]]
name = "test_mode"
figure = "testmode.pass"
min = 1
at = {vdd = [1.6, 2.0]}
