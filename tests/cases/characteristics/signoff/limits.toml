[[spec]]
name = "gain"
figure = "csa.gain_db"
min = 50
unit = "dB"
about = "amplifier gain"
