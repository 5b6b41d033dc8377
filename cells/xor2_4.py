from sarto.netlists.gates import inverter, row_cell, xnor_core


def xor2_4(sizes):
    cell = row_cell("xor2_4", inputs=("A", "B"), outputs=("X",))

    xnor = xnor_core(cell, sizes)
    inverter(cell, sizes, "OUT", xnor, cell.X)
    return cell
