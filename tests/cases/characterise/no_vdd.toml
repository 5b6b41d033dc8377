name = "sarto_case"

[[corner]]
name = "ss_100C_1v60"
process = "ss"
temp = 100
lib = ["build/case/lib/sarto_case__ss_100C_1v60.lib"]
