# Small specification for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = -20
res = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"

[[spec]]
name = "atten_4m"
figure = "tone_4m.atten_db"
min = 28
unit = "dB"
about = "attenuation at 4 MHz relative to DC"

[[spec]]
name = "atten_4m_mismatch"
figure = "model_mc.atten_4m_db"
min = 28
unit = "dB"
samples = 20
about = "attenuation at 4 MHz under mismatch, model"

[[spec]]
name = "gain_1m"
figure = "tone_1m.gain_error_db"
max = 0.5
unit = "dB"
about = "gain at 1 MHz against the ideal H(z)"

[[spec]]
name = "wake_settling"
figure = "opamp_wake.error_mv"
max = 2
unit = "mV"
cell = "opamp"
about = "op-amp wake error 15 ns after the bias edge"

[[spec]]
name = "power"
figure = "power.avg_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "power is stated at the typical corner"
about = "average supply power"

[[spec]]
name = "noise"
figure = "noise.out_uvrms"
max = 300
unit = "uV"
stretch = true
about = "output noise in 2 MHz"
