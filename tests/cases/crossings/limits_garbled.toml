# Op-amp limits with a bound that has lost its equals sign
kind = "analog"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min 60
unit = "dB"
