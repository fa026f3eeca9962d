* trim code 8 (trim3 high) and load range 0
vtrim_high trim_high_src 0 {vdig}
rtrim3 trim_high_src trim3 1k
vtrim_low trim_low_src 0 0
rtrim2 trim_low_src trim2 1k
rtrim1 trim_low_src trim1 1k
rtrim0 trim_low_src trim0 1k
rrange trim_low_src range 1k
