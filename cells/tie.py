from sarto.netlists.gates import row_cell
from sarto.netlists.hdl import nfet, pfet_hvt


def tie(sizes):
    cell = row_cell("tie", outputs=("HI", "LO"))

    # Feedback pair: each output holds the gate of the device that drives the other
    cell.MP = pfet_hvt(sizes["MP"])(d=cell.HI, g=cell.LO, s=cell.VPWR, b=cell.VPB)
    cell.MN = nfet(sizes["MN"])(d=cell.LO, g=cell.HI, s=cell.VGND, b=cell.VNB)
    return cell
