kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "sp_dfrbp4_1_spread"
figure = "clkq_sp_dfrbp4_1.spread_ps"
max = 5
