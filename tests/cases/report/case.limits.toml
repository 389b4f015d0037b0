# limits of the report's test block, three corners and one row of each kind
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40

[[corner]]
name = "ff_85"
process = "ff"
vdd = 3.3
temp = 85

[[spec]]
name = "iq"
figure = "iq.iq_ua"
max = 3.5
unit = "uA"
about = "quiescent supply current"

[[spec]]
name = "pm"
figure = "loopgain.pm_deg"
min = 50
unit = "deg"
about = "phase margin"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -11
max = 11
unit = "mV"
about = "input offset"
samples = 40
statistic = "3sigma"
corners = ["tt"]
reason = "mismatch is sampled at the typical corner"

[[spec]]
name = "area"
figure = "lcdbuf.area_um2"
max = 15000
unit = "um2"
about = "bounding box"

[[spec]]
name = "noise"
figure = "noise.vn_uvrms"
max = 100
unit = "uVrms"
about = "output noise"
stretch = true
