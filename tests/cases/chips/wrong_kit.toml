name = "wrong_kit"
kit = "nokit"
limits = "signoff/ldo.limits.toml"

[supply]
vin_min_v = 3.0
vin_typ_v = 3.3
vin_max_v = 3.6

[output]
vout_v = 1.2
iload_min_ma = 0.1
iload_max_ma = 5.0
cl_pf = 100.0

[reference]
vref_v = 0.6
ibias_ua = 5.0
