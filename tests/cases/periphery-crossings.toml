# Periphery crossings outside CI
include = "signoff/taplog.toml"

[[corner]]
name = "ss_high_supply"
process = "ss"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddpix = 1.32}

[[corner]]
name = "ff_low_supply"
process = "ff"
vdd = 1.08
temp = 70
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddpix = 1.08}

[[corner]]
name = "ss_best_passives"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddpix = 1.08}

[[corner]]
name = "ff_worst_passives"
process = "ff"
vdd = 1.32
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddpix = 1.32}

# the rest of the process, supply and temperature grid, for the request lines
[[corner]]
name = "ss_low_supply_hot"
process = "ss"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddpix = 1.08}

[[corner]]
name = "ss_high_supply_hot"
process = "ss"
vdd = 1.32
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddpix = 1.32}

[[corner]]
name = "ff_low_supply_cold"
process = "ff"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddpix = 1.08}

[[corner]]
name = "ff_high_supply_cold"
process = "ff"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddpix = 1.32}

[[corner]]
name = "tt_low_supply_cold"
process = "tt"
vdd = 1.08
temp = 0
params = {vddpix = 1.08}

[[corner]]
name = "tt_low_supply_hot"
process = "tt"
vdd = 1.08
temp = 70
params = {vddpix = 1.08}

[[corner]]
name = "tt_high_supply_cold"
process = "tt"
vdd = 1.32
temp = 0
params = {vddpix = 1.32}

[[corner]]
name = "tt_high_supply_hot"
process = "tt"
vdd = 1.32
temp = 70
params = {vddpix = 1.32}
