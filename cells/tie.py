from sarto.hdl import h, nfet, pfet_hvt


def tie(sizes):
    cell = h.Module(name="tie")
    cell.VGND = h.Inout()
    cell.VNB = h.Inout()
    cell.VPB = h.Inout()
    cell.VPWR = h.Inout()
    cell.HI = h.Output()
    cell.LO = h.Output()

    # Feedback pair: each output holds the gate of the device that drives the other
    cell.MP = pfet_hvt(sizes["MP"])(d=cell.HI, g=cell.LO, s=cell.VPWR, b=cell.VPB)
    cell.MN = nfet(sizes["MN"])(d=cell.LO, g=cell.HI, s=cell.VGND, b=cell.VNB)
    return cell
