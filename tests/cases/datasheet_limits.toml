kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 85

[[spec]]
name = "s21_low"
figure = "gain.s21_low_db"
min = 6
unit = "dB"
about = "S21 at 28.5 GHz"

[[spec]]
name = "phase_low"
figure = "quad.phase_error_low_deg"
max = 8
unit = "deg"
about = "phase error, 27 to 30 GHz"

[[spec]]
name = "imbalance_low"
figure = "quad.imbalance_low_db"
max = 1
unit = "dB"
about = "imbalance, 27 to 30 GHz"

[[spec]]
name = "supply_power"
figure = "power.supply_mw"
max = 30
unit = "mW"
corners = ["typical"]
reason = "typical alone"
about = "supply power, idle"

[[spec]]
name = "model_gain"
figure = "model.gain_error_db"
max = 0.7
unit = "dB"
about = "model against the transistors"

[[spec]]
name = "p1db"
figure = "model.p1db_dbm"
min = 2
unit = "dBm"
stretch = true
about = "output P1dB from the model"
