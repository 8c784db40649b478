[layers]
activ = [1, 0]
gatpoly = [5, 0]
cont = [6, 0]
metal1 = [8, 0]
metal1_pin = [8, 2]
metal1_text = [8, 25]
psd = [14, 0]
nwell = [31, 0]
boundary = [189, 4]

[row]
height = 3.78
site_width = 0.48
site = "CoreSite"
