include = "tests/cases/datasheet/limits.toml"
name = "case"

[[spec]]
name = "reset_unknowns"
figure = "logic.reset_unknowns"
max = 0
about = "Outputs unknown after reset, Icarus"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
about = "Self-checking logic bench around the model, failed cases"

[[spec]]
name = "unlisted"
figure = "blocks.unlisted"
max = 1
about = "A row that the run does not know"
