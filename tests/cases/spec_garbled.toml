name = "og_vref"
kit = "sky130
[pnp]
units = ["w3p40"
