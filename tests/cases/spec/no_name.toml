[[spec]]
figure = "ac.gain_db"
min = 30
