[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 30
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 31
