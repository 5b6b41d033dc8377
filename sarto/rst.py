"""reStructuredText pieces and the command line shared by the generated documents."""

import sys

from . import BuildError


def list_table(header, rows, title=None):
    """A list-table with a header row; a cell of None is shown as a dash."""
    lines = [f".. list-table::{' ' + title if title else ''}", "   :header-rows: 1", ""]
    for row in [list(header), *rows]:
        cells = ["\\-" if value is None else str(value) for value in row]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines + [""]


def command(argv, parser, produce, what, error, folder=False):
    """Main of a document writer: produce(arguments) gives {file name: text}.

    With --out, the documents are written into that folder where folder is set, and the one
    document to that file otherwise; without it,
    every text goes to standard output. A BuildError, or an OSError raised as error, prints and
    returns 1."""
    arguments = parser().parse_args(argv)
    try:
        documents = produce(arguments)
        out = arguments.out
        if out is None:
            sys.stdout.write("\n".join(documents.values()))
            return 0
        try:
            if folder:
                out.mkdir(parents=True, exist_ok=True)
                for name, text in documents.items():
                    (out / name).write_text(text)
            else:
                (text,) = documents.values()
                out.parent.mkdir(parents=True, exist_ok=True)
                out.write_text(text)
        except OSError as failure:
            raise error(f"{out}: cannot write the {what} ({failure.strerror or failure})") from None
    except BuildError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0
