# Cells for the characteriser's tests, in the syntax of cells/cells.toml.

[inv_4]
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A"]
outputs = { Y = "~A" }

[nand2_1]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B"]
outputs = { Y = "~(A & B)" }

[and2_1]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
inputs = ["A", "B"]
outputs = { X = "A & B" }

[o21a_1]
ports = ["A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "X"]
inputs = ["A1", "A2", "B1"]
outputs = { X = "(A1 | A2) & B1" }

[xor2_4]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
inputs = ["A", "B"]
outputs = { X = "A ^ B" }

[xnor2_4]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
inputs = ["A", "B"]
outputs = { Y = "~(A ^ B)" }

[xor3_4]
ports = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "X"]
inputs = ["A", "B", "C"]
outputs = { X = "A ^ B ^ C" }

[tie]
ports = ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
inputs = []
outputs = { HI = "1'b1", LO = "1'b0" }

[half_adder]
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
inputs = ["A", "B"]
outputs = { COUT = "A & B", SUM = "A ^ B" }

[eq2]
ports = ["A0", "A1", "B0", "B1", "VGND", "VNB", "VPB", "VPWR", "EQ"]
inputs = ["A0", "A1", "B0", "B1"]
outputs = { EQ = "~(A0 ^ B0) & ~(A1 ^ B1)" }
drive = 4
