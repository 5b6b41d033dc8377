# The expression of Y reads C, which is not an input.

[nand2]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B"]
outputs = { Y = "~(A & C)" }
