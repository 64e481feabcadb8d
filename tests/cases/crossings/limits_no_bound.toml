# Op-amp limits whose gain row has no bound
kind = "analog"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
unit = "dB"
