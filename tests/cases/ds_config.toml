# Configuration for tests/test_datasheet.py: the locked rows of ds_limits.toml and two own rows, one of them
# (idd) never in ds_values.csv.
include = "tests/cases/ds_limits.toml"

[[spec]]
name = "xpole"
figure = "amp.xpole_ratio"
min = 3
unit = "x"
about = "node-x pole over the crossover, an own row whose about is long enough to be cut short in the table's column"

[[spec]]
name = "idd"
figure = "amp.idd_ua"
max = 1
unit = "uA"
about = "supply current"
