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

    cell.nor = h.Signal()
    cell.nor_stack = h.Signal()
    cell.xor = h.Signal()
    cell.pull_down = h.Signal()
    cell.pull_up = h.Signal()

    # NOR2
    cell.MNNOR_A = nfet(sizes["MNNOR_A"])(d=cell.nor, g=cell.A, s=cell.VGND, b=cell.VNB)
    cell.MNNOR_B = nfet(sizes["MNNOR_B"])(d=cell.nor, g=cell.B, s=cell.VGND, b=cell.VNB)
    cell.MPNOR_A = pfet_hvt(sizes["MPNOR_A"])(d=cell.nor, g=cell.A, s=cell.nor_stack, b=cell.VPB)
    cell.MPNOR_B = pfet_hvt(sizes["MPNOR_B"])(d=cell.nor_stack, g=cell.B, s=cell.VPWR, b=cell.VPB)

    # AOI21: xor = !((A & B) | nor)
    cell.MNAOI_A = nfet(sizes["MNAOI_A"])(d=cell.xor, g=cell.A, s=cell.pull_down, b=cell.VNB)
    cell.MNAOI_B = nfet(sizes["MNAOI_B"])(d=cell.pull_down, g=cell.B, s=cell.VGND, b=cell.VNB)
    cell.MNAOI_C = nfet(sizes["MNAOI_C"])(d=cell.xor, g=cell.nor, s=cell.VGND, b=cell.VNB)
    cell.MPAOI_A = pfet_hvt(sizes["MPAOI_A"])(d=cell.xor, g=cell.A, s=cell.pull_up, b=cell.VPB)
    cell.MPAOI_B = pfet_hvt(sizes["MPAOI_B"])(d=cell.xor, g=cell.B, s=cell.pull_up, b=cell.VPB)
    cell.MPAOI_C = pfet_hvt(sizes["MPAOI_C"])(d=cell.pull_up, g=cell.nor, s=cell.VPWR, b=cell.VPB)

    # output stage
    cell.MNOUT = nfet(sizes["MNOUT"])(d=cell.Y, g=cell.xor, s=cell.VGND, b=cell.VNB)
    cell.MPOUT = pfet_hvt(sizes["MPOUT"])(d=cell.Y, g=cell.xor, s=cell.VPWR, b=cell.VPB)
    return cell
