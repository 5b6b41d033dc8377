from sarto.hdl import h, nfet, pfet_hvt


def xnor2_4(sizes):
    cell = h.Module(name="xnor2_4")
    cell.A = h.Input()
    cell.B = h.Input()
    cell.VGND = h.Inout()
    cell.VNB = h.Inout()
    cell.VPB = h.Inout()
    cell.VPWR = h.Inout()
    cell.Y = h.Output()

    cell.nand = h.Signal()
    cell.nand_stack = h.Signal()
    cell.xnor = h.Signal()
    cell.pull_down = h.Signal()
    cell.pull_up = h.Signal()
    cell.xor = h.Signal()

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

    # middle inverter
    cell.MNMID = nfet(sizes["MNMID"])(d=cell.xor, g=cell.xnor, s=cell.VGND, b=cell.VNB)
    cell.MPMID = pfet_hvt(sizes["MPMID"])(d=cell.xor, g=cell.xnor, s=cell.VPWR, b=cell.VPB)

    # output stage
    cell.MNOUT = nfet(sizes["MNOUT"])(d=cell.Y, g=cell.xor, s=cell.VGND, b=cell.VNB)
    cell.MPOUT = pfet_hvt(sizes["MPOUT"])(d=cell.Y, g=cell.xor, s=cell.VPWR, b=cell.VPB)
    return cell
