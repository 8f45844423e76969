# datasheet test rows
[[spec]]
name = "delay"
figure = "read.sense_ns"
max = 2.5
unit = "ns"
about = "Sense delay"

[[spec]]
name = "margin"
figure = "rnm.read_mv"
min = 100
unit = "mV"
about = "Read margin"
stretch = true

[[spec]]
name = "absent"
figure = "macro.errors"
max = 0
unit = "bits"
about = "Whole macro"

[[spec]]
name = "wake"
figure = "wake.wake_ns"
max = 20
unit = "ns"
about = "Wake time"

[[spec]]
name = "hold"
figure = "snm.hold_mv"
min = 50
unit = "mV"
about = "Hold margin"
corners = ["tt", "ss_cold"]
at = {temp = [-40, 85], vdd = 1.62}
samples = 2
statistic = "3sigma"
