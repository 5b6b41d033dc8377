"""reStructuredText pieces shared by the generated documents."""


def list_table(header, rows, title=None):
    """A list-table with a header row; a cell of None is shown as a dash."""
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [list(header), *rows]:
        cells = ["\\-" if value is None else str(value) for value in row]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines + [""]
