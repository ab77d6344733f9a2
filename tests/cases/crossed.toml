[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.71
temp = 105
res = "low"
cap = "low"
params = {vddq = 1.71}

[[spec]]
name = "resolve"
figure = "slicer.resolve_ps"
max = 350
unit = "ps"

[[spec]]
name = "gain"
figure = "summer.gain"
min = 1.2

[[spec]]
name = "headroom"
figure = "summer.headroom_mv"
min = 30
unit = "mV"
corners = ["ss"]
reason = "lowest at the slow corner"

[[spec]]
name = "resolve_mismatch"
figure = "slicer.resolve_ps"
max = 350
unit = "ps"
samples = 10

[[spec]]
name = "sweep_step"
figure = "slicer.sweep_step_ps"
max = 30
unit = "ps"
