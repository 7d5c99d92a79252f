[[spec]]
name = "gain"
figure = "ac.gain_db"
min 30
