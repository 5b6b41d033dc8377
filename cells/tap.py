from sarto.netlists.hdl import h


# The well and substrate taps are plain wires to the rails in LVS, so the cell has no devices.
def tap(sizes):
    cell = h.Module(name="tap")
    cell.VGND = h.Inout()
    cell.VPWR = h.Inout()
    return cell
