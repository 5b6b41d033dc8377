from sarto.netlists.gates import inverter, row_cell, xnor_core
from sarto.netlists.hdl import h


def xnor2_4(sizes):
    cell = row_cell("xnor2_4", inputs=("A", "B"), outputs=("Y",))

    xnor = xnor_core(cell, sizes)
    cell.xor = h.Signal()
    inverter(cell, sizes, "MID", xnor, cell.xor)
    inverter(cell, sizes, "OUT", cell.xor, cell.Y)
    return cell
