[[spec]]
name = "gain"
figure = "notch.gain_db"
min = 20
unit = "dB"

[[spec]]
name = "ripple"
figure = "ripple.output_uv"
max = 200
unit = "uV"

[[spec]]
name = "ratio"
figure = "startup.ramp_ratio"
min = 0.99
max = 1.01

[[spec]]
name = "margin"
figure = "stability.dm_margin_deg"
min = 45
unit = "deg"
