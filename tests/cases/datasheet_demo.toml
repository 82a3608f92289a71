kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85

[[cell]]
name = "rcp_cell"
layout = "build/layout/rcp_cell.gds"
parasitics = "c"

[[bench]]
name = "pump_pm"
deck = "tests/cases/datasheet_deck.sp"

[[bench]]
name = "charge_stop"
deck = "tests/cases/datasheet_block.sp"

[[bench]]
name = "model"
command = "/usr/bin/python3 model/bench.py"

[[spec]]
name = "pm_current"
figure = "pump_pm.ibat_ua"
min = 300
unit = "uA"
about = "ratio 0.75, Isc 1 mA: battery current into 4.2 V"

[[spec]]
name = "controller_current"
figure = "pump_pm.ictl_ua"
max = 20
unit = "uA"
corners = ["tt"]
reason = "the specification sets this limit at typical only"
about = "controller current from the 1.8 V supply and the battery dividers, pump excluded"

[[spec]]
name = "charge_stop_mismatch"
figure = "charge_stop.vstop_v"
min = 4.15
max = 4.25
unit = "V"
samples = 3
about = "charge-stop threshold over mismatch samples"

[[spec]]
name = "efficiency"
figure = "model.eff_pct"
min = 50
unit = "%"
stretch = true
about = "battery power over array power at ratio 0.75 (model)"
