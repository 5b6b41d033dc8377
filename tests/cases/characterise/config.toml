include = "tests/cases/characterise/limits.toml"
name = "sarto_case"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/case/lib/sarto_case__tt_025C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
lib = ["build/case/lib/sarto_case__ss_100C_1v60.lib"]
