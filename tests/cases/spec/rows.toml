# Two rows and a corner, as in a limits file
kind = "analog"

[[corner]]
name = "tt_27"
temp = 27

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 30
unit = "dB"

[[spec]]
name = "supply_current"
figure = "ac.idd_ua"
max = 60   # uA
at = {temp = [0, 75]}
