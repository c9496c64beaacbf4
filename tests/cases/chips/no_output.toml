name = "no_output"
kit = "ihp-sg13g2"
limits = "signoff/ldo.limits.toml"

[supply]
vin_min_v = 3.0
vin_typ_v = 3.3
vin_max_v = 3.6


[reference]
vref_v = 0.6
ibias_ua = 5.0
