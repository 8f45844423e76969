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
