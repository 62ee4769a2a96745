include = "tests/cases/results/limits.toml"

[[spec]]
name = "model_rows"
figure = "model.steered_error_db"
max = 2
unit = "dB"
