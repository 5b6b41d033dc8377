from sarto.netlists.gates import row_cell
from sarto.netlists.hdl import nfet, pfet_hvt


def inv_4(sizes):
    cell = row_cell("inv_4", inputs=("A",), outputs=("Y",))

    cell.MN = nfet(sizes["MN"])(d=cell.Y, g=cell.A, s=cell.VGND, b=cell.VNB)
    cell.MP = pfet_hvt(sizes["MP"])(d=cell.Y, g=cell.A, s=cell.VPWR, b=cell.VPB)
    return cell
