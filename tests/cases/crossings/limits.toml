# Limits of the crossings table's tests, written for them

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ota_ac.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "i_total"
figure = "supply.i_total_ua"
max = 20
unit = "uA"

[[spec]]
name = "cm_shift"
figure = "ota_dc.cm_shift_mv"
min = -100
max = 100
unit = "mV"

[[spec]]
name = "gain_mc"
figure = "ota_ac.gain_db"
min = 60
samples = 40

[[spec]]
name = "offset"
figure = "ota_dc.offset_mv"
min = -5
max = 5
stretch = true

[[spec]]
name = "gain_tt"
figure = "ota_ac.gain_db"
min = 70
corners = ["tt"]
reason = "a row of the typical corner only"

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 75
