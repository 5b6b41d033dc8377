# Output Z is not among the ports.

[inv_1]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = { Y = "~A", Z = "A" }
