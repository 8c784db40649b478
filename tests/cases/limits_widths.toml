kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "sp_tgmux2_1_width"
figure = "sp_tgmux2_1.width_um"
max = 2.88

[[spec]]
name = "sp_tgmux2_1_width_stretch"
figure = "sp_tgmux2_1.width_um"
max = 2.40
stretch = true
