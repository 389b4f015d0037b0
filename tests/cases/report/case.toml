include = "case.limits.toml"

[[bench]]
name = "iq"
deck = "benches/iq.sp"

[[bench]]
name = "loopgain"
deck = "benches/loopgain.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[spec]]
name = "pm_light"
figure = "loopgain.pm_deg"
min = 45
unit = "deg"
about = "phase margin at 10 pF"
