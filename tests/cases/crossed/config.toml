include = "tests/cases/crossed/limits.toml"

[[spec]]
name = "dac_sign"
figure = "dac.dac_step_mv"
min = 0.2
unit = "mV"

[[spec]]
name = "comparator_offset"
figure = "comparator.offset_mv"
max = 1.0
samples = 20
statistic = "sigma"
