# Locked part of the configuration for tests/test_datasheet.py (scripts/datasheet.py table): three corners
# and rows of each kind the table handles: min, max, both, samples, corners = ["tt"], stretch, model figures.
kind = "models"

[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 40
unit = "dB"
about = "amplifier gain"

[[spec]]
name = "power"
figure = "top.power_uw"
max = 10
unit = "uW"
corners = ["tt"]
about = "power at the typical corner"

[[spec]]
name = "power_stretch"
figure = "top.power_uw"
max = 6
unit = "uW"
corners = ["tt"]
stretch = true
about = "stretch bar for power"

[[spec]]
name = "offset"
figure = "offset.trimmed_mv"
max = 2
unit = "mV"
samples = 3
about = "residual offset, a max row with samples"

[[spec]]
name = "margin"
figure = "amp.margin_deg"
min = 45
unit = "deg"
samples = 3
about = "phase margin, a min row with samples"

[[spec]]
name = "count"
figure = "model.short_count"
min = 2040
max = 2056
unit = "counts"
samples = 2
about = "model count, a row with both ends"

[[spec]]
name = "agreement"
figure = "top.model_delta"
max = 2
unit = "counts"
about = "model against transistors"
