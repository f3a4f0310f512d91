# ============================================================================
#  own.toml              two rows of the design's own
# ============================================================================

include = "limits.toml"

[[spec]]
name    = "dac_dnl"
figure  = "core.dac_dnl_lsb"
max     = 0.5
unit    = "LSB"
corners = ["ss"]
reason  = "a row at one corner"
about   = "largest DAC step error"

[[spec]]
name   = "core_monotonic"
figure = "core.nonmonotonic_steps"
max    = 0
about  = "codes at which the net conductance does not fall"
