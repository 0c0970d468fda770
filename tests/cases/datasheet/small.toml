# Small configuration for the datasheet tests
include = "tests/cases/datasheet/small.limits.toml"

[[bench]]
name = "tone_1m"
deck = "benches/tone_1m.sp"
post = "python3 -m balfilt.measure tone wave.txt --freq 1021428.6 --amplitude 0.3"

[[bench]]
name = "tone_4m"
deck = "benches/tone_4m.sp"
post = "python3 -m balfilt.measure tone wave.txt --freq 3972222.2 --amplitude 0.3"

[[bench]]
name = "opamp_wake"
deck = "benches/opamp_wake.sp"
cell = "opamp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 20
unit = "dB"
about = "supply rejection at 1 MHz"
