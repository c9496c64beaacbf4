name = "garbled"
kit = "ihp-sg13g2"
limits = "signoff/ldo.limits.toml"
[supply
vin_min_v = 3.0
