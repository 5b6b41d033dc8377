[p]
ports = ["A", "VGND", "VPWR", "Y"]
inputs = ["A"]
outputs = { Y = "~A" }
