# A drive strength that is not a whole number of 1 or more.

[eq2]
ports = ["A0", "A1", "B0", "B1", "VGND", "VNB", "VPB", "VPWR", "EQ"]
inputs = ["A0", "A1", "B0", "B1"]
outputs = { EQ = "~(A0 ^ B0) & ~(A1 ^ B1)" }
drive = 0
