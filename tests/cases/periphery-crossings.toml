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
