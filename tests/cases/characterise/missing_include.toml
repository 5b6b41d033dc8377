include = "tests/cases/characterise/absent.limits.toml"
name = "sarto_case"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/case/lib/sarto_case__tt_025C_1v80.lib"]
