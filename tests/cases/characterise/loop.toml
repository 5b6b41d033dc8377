include = "tests/cases/characterise/loop.toml"
name = "sarto_case"
