# ============================================================================
#  limits.toml           two corners, two rows and a stretch row
# ============================================================================

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.71
temp    = 85

[[spec]]
name   = "gain"
figure = "response.gain_db"
min    = 3
unit   = "dB"

[[spec]]
name   = "noise_figure"
figure = "noise.nf_db"
max    = 15
unit   = "dB"

[[spec]]
name    = "rejection_stretch"
figure  = "response.rejection_db"
min     = 12
unit    = "dB"
stretch = true
