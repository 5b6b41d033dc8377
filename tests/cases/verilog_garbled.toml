# The table below is cut off in the middle of its ports.

[inv_4]
ports = ["A", "VGND", "VNB",
inputs = ["A"]
outputs = { Y = "~A" }
