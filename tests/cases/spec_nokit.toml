name = "og_vref"
kit = "nokit"

[pnp]
units = ["w3p40"]
