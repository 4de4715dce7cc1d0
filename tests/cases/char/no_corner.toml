kind = "cells"
kit = "ihp-sg13g2"

[[spec]]
name = "retention"
figure = "retention.upsets"
max = 0
