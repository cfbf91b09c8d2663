include = "tests/cases/names_limits.toml"
[[bench]
name = "walk"
