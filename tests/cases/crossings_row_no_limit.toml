[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[spec]]
name = "comparator_offset_sigma"
figure = "offset.offset_mv"
unit = "mV"
