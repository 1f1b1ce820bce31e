name = "ringvco"
kit = "ihp-sg13g2"
[device.mps
kind = pmos
w = = 16.0
