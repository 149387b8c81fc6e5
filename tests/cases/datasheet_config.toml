include = "signoff/arlbalanced.limits.toml"

[[spec]]
name = "crossover_low"
figure = "hybrid.xover_001_ghz"
min = 28.0
max = 29.0
unit = "GHz"
about = "equal split at code 001"
