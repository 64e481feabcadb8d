# Op-amp limits without the bandwidth row
kind = "analog"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
unit = "dB"
