# A specification of our own for the sizer test, not the design's: a lower
# unity-gain frequency and a lower current than the amplifier's rows.
kind = "analog"
kit = "sky130"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 30
unit = "dB"

[[spec]]
name = "ugf"
figure = "ac.ugf_mhz"
min = 18
unit = "MHz"

[[spec]]
name = "supply_current"
figure = "ac.idd_ua"
max = 40
unit = "uA"
