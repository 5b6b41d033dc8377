from sarto.gates import inverter, xnor_core
from sarto.hdl import h


def xor2_4(sizes):
    cell = h.Module(name="xor2_4")
    cell.A = h.Input()
    cell.B = h.Input()
    cell.VGND = h.Inout()
    cell.VNB = h.Inout()
    cell.VPB = h.Inout()
    cell.VPWR = h.Inout()
    cell.X = h.Output()

    xnor = xnor_core(cell, sizes)
    inverter(cell, sizes, "OUT", xnor, cell.X)
    return cell
