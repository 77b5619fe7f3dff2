name = "og_vref"
kit = "sky130"

[supply]
vdd = "3.3 V"

[temperature]
low = "-40 C"
high = "125 C"

# off-block load on VOUT, the resistor in parallel with the capacitor
[load]
resistance = "10 kOhm"
capacitance = "20 pF"

[limits]
drift = "40 ppm/K"
sigma = "10 mV"
samples = 40
current = "40 uA"
swing_low = "0.15 V"
swing_high = "3.15 V"
psrr = "50 dB"
psrr_frequency = "1 kHz"
area = "30000 um2"
area_stretch = "15000 um2"

[pnp]
units = ["w3p40", "w0p68"]

# 0.7 uA is above the w0p68 window
[core]
unit = "w0p68"
current = "0.7 uA"
bias_multiple = 1
