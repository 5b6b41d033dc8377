from sarto.hdl import h, nfet, pfet_hvt


def inv_4(sizes):
    cell = h.Module(name="inv_4")
    cell.A = h.Input()
    cell.VGND = h.Inout()
    cell.VNB = h.Inout()
    cell.VPB = h.Inout()
    cell.VPWR = h.Inout()
    cell.Y = h.Output()

    cell.MN = nfet(sizes["MN"])(d=cell.Y, g=cell.A, s=cell.VGND, b=cell.VNB)
    cell.MP = pfet_hvt(sizes["MP"])(d=cell.Y, g=cell.A, s=cell.VPWR, b=cell.VPB)
    return cell
