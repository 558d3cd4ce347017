include = "signoff/limits.toml"

[[spec]]
name = "agreement"
figure = "model.error_e"
max = 40
unit = "e"
about = "model against transistors"
