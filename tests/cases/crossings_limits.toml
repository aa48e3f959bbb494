kind = "models"
kit = "sky130"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 0.66
temp = 70

[[spec]]
name = "stage2_gm"
figure = "stb2.gm_db"
min = 10
unit = "dB"
