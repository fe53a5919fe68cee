# rows of a made-up specification for the table's tests
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "error"
figure = "tran.error_mv"
max = 1.4
unit = "mV"

[[spec]]
name = "offset"
figure = "dc.vos_mv"
min = -15
max = 15
unit = "mV"
samples = 30
statistic = "3sigma"
