from sarto.netlists.hdl import h, nfet, pfet_hvt

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


def row_cell(name, inputs=(), outputs=()):
    """A module with its ports in library order: inputs, the kit's four supplies, outputs."""
    cell = h.Module(name=name)
    for port in inputs:
        setattr(cell, port, h.Input())
    for port in SUPPLIES:
        setattr(cell, port, h.Inout())
    for port in outputs:
        setattr(cell, port, h.Output())
    return cell


def xnor_core(cell, sizes):
    """Add a NAND2 into an OAI21 on the cell's A and B; returns the net xnor = !(A ^ B).

    The series stacks run in the order that the stick files draw them, so LVS sees the same
    topology: MNNAND_A above MNNAND_B, and MPOAI_B from VPWR into MPOAI_A."""
    cell.nand = h.Signal()
    cell.nand_stack = h.Signal()
    cell.xnor = h.Signal()
    cell.pull_down = h.Signal()
    cell.pull_up = h.Signal()

    # NAND2
    cell.MNNAND_A = nfet(sizes["MNNAND_A"])(d=cell.nand, g=cell.A, s=cell.nand_stack, b=cell.VNB)
    cell.MNNAND_B = nfet(sizes["MNNAND_B"])(d=cell.nand_stack, g=cell.B, s=cell.VGND, b=cell.VNB)
    cell.MPNAND_A = pfet_hvt(sizes["MPNAND_A"])(d=cell.nand, g=cell.A, s=cell.VPWR, b=cell.VPB)
    cell.MPNAND_B = pfet_hvt(sizes["MPNAND_B"])(d=cell.nand, g=cell.B, s=cell.VPWR, b=cell.VPB)

    # OAI21: xnor = !((A | B) & nand)
    cell.MNOAI_A = nfet(sizes["MNOAI_A"])(d=cell.xnor, g=cell.A, s=cell.pull_down, b=cell.VNB)
    cell.MNOAI_B = nfet(sizes["MNOAI_B"])(d=cell.xnor, g=cell.B, s=cell.pull_down, b=cell.VNB)
    cell.MNOAI_C = nfet(sizes["MNOAI_C"])(d=cell.pull_down, g=cell.nand, s=cell.VGND, b=cell.VNB)
    cell.MPOAI_A = pfet_hvt(sizes["MPOAI_A"])(d=cell.xnor, g=cell.A, s=cell.pull_up, b=cell.VPB)
    cell.MPOAI_B = pfet_hvt(sizes["MPOAI_B"])(d=cell.pull_up, g=cell.B, s=cell.VPWR, b=cell.VPB)
    cell.MPOAI_C = pfet_hvt(sizes["MPOAI_C"])(d=cell.xnor, g=cell.nand, s=cell.VPWR, b=cell.VPB)
    return cell.xnor


def inverter(cell, sizes, stage, source, drain):
    """Add the inverter MN<stage> and MP<stage> from net source to net drain."""
    setattr(cell, f"MN{stage}", nfet(sizes[f"MN{stage}"])(d=drain, g=source, s=cell.VGND, b=cell.VNB))
    setattr(cell, f"MP{stage}", pfet_hvt(sizes[f"MP{stage}"])(d=drain, g=source, s=cell.VPWR, b=cell.VPB))
