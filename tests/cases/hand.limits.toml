kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.15
temp = 30
params = {kcoup = 0.65, qwind = 12, rload = 50, fcarrier = 2.45e9, vdrive = 0.5, rdrive = 4}

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.1
temp = 85
res = "wcs"
cap = "wcs"   # worst case
params = {kcoup = 0.65, qwind = 12, rload = 50, fcarrier = 2.45e9, vdrive = 0.5, rdrive = 4}

# ROWS
[[spec]]
name = "iq"
figure = "quiescent.iq_ma"
max = 100
corners = ["tt"]
