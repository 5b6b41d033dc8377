# Cells for the Verilog writer's tests. Supplies are placed between the
# signal ports on purpose, so the port list must keep the given order.

[xor2]
ports = ["A", "VGND", "VNB", "B", "VPB", "VPWR", "X"]
inputs = ["A", "B"]
outputs = { X = "A ^ B" }

[mux2]
ports = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "X", "XB"]
inputs = ["A0", "A1", "S"]
outputs = { X = "S ? A1 : A0", XB = "~(S ? A1 : A0)" }
