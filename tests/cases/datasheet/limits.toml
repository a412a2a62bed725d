# Two corners and a row of each kind the datasheet judges.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 20
unit = "dB"
about = "differential gain at 1 MHz"

[[spec]]
name = "flatness"
figure = "ac.flatness_db"
max = 0.5
unit = "dB"
stretch = true
about = "largest gain deviation from the 1 MHz gain"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -6
max = 6
unit = "mV"
samples = 3
statistic = "3sigma"
corners = ["tt", "slow"]
about = "input-referred offset, |mean| + 3 sigma over 3 mismatch samples"

[[spec]]
name = "cmrr"
figure = "offset.vos_mv"
min = 0
unit = "mV"
samples = 3
stretch = true
about = "every offset sample at least 0 mV"

[[spec]]
name = "area"
figure = "lna.area_um2"
max = 40000
unit = "um2"
about = "layout bounding box"
