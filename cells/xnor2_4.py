from sarto.gates import inverter, xnor_core
from sarto.hdl import h


def xnor2_4(sizes):
    cell = h.Module(name="xnor2_4")
    cell.A = h.Input()
    cell.B = h.Input()
    cell.VGND = h.Inout()
    cell.VNB = h.Inout()
    cell.VPB = h.Inout()
    cell.VPWR = h.Inout()
    cell.Y = h.Output()

    xnor = xnor_core(cell, sizes)
    cell.xor = h.Signal()
    inverter(cell, sizes, "MID", xnor, cell.xor)
    inverter(cell, sizes, "OUT", cell.xor, cell.Y)
    return cell
