# Akela-RX's margins beyond the locked corners: the crossings of process, supply and temperature that
# those corners leave out, and L_G at -10 % and +10 % of its value at the slow corners. The rows are
# the locked ac rows with the specification's limits. The locked limits file is not included, because
# it would bring its own corners with it; its corners set no lg_scale, so this file's corners set it.
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the receiver is analog; its rows judge the transistors"

# CROSSED CORNERS
# Skewed and slow corners take wcs passives, as the locked slow cold corner does; ss_cold_bcs puts the
# resistors' low end on slow devices, ff_cold_wcs their high end on fast ones.
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { lg_scale = 1 }

[[corner]]
name = "ff_hot_1v08"
process = "ff"
vdd = 1.08
temp = 100
params = { lg_scale = 1 }

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 1.32
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 1 }

[[corner]]
name = "fs_cold_1v08"
process = "fs"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 1 }

[[corner]]
name = "sf_cold_1v08"
process = "sf"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 1 }

# L_G TOLERANCE
[[corner]]
name = "ss_cold_lg_m10"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 0.9 }

[[corner]]
name = "ss_cold_lg_p10"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 1.1 }

[[corner]]
name = "ss_hot_lg_m10"
process = "ss"
vdd = 1.08
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 0.9 }

[[corner]]
name = "ss_hot_lg_p10"
process = "ss"
vdd = 1.08
temp = 100
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { lg_scale = 1.1 }

[library]
cells = ["lg", "tia_core", "bias", "postamp", "ocl", "seq"]
schematic = "build/netlist/{cell}.spice"

# the TIA core runs on its extraction, as in signoff/akela_rx.toml
[[cell]]
name = "tia_core"
layout = "build/layout/tia_core.gds"
parasitics = "c"

[spice]
options = "method=gear reltol=1e-4 rshunt=1e12"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 benches/ac_post.py"

# ROWS
[[spec]]
name = "gain_high"
figure = "ac.zt_high_dbohm"
min = 66
unit = "dBohm"
about = "High-range midband transimpedance to the slicer"

[[spec]]
name = "gain_step"
figure = "ac.step_db"
min = 8
max = 12
unit = "dB"
about = "Low range below high range, midband"

[[spec]]
name = "bw_high"
figure = "ac.bw_high_ghz"
min = 1.5
unit = "GHz"
about = "High-range -3 dB bandwidth"

[[spec]]
name = "bw_low"
figure = "ac.bw_low_ghz"
min = 1.5
unit = "GHz"
about = "Low-range -3 dB bandwidth"

[[spec]]
name = "peak_high"
figure = "ac.peak_high_db"
max = 1.5
unit = "dB"
about = "High-range peaking"

[[spec]]
name = "peak_low"
figure = "ac.peak_low_db"
max = 1.5
unit = "dB"
about = "Low-range peaking"
