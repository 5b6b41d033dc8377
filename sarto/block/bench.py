"""Sign-off's block bench: the detailed router's figures of a block that places the cell under test."""

import argparse
import os
import sys

from .. import BuildError
from .placement import netlist_cell, placed_masters
from .router_log import figure_lines, read_log


def measure(log, placed_def, netlist):
    """Pin-access failures and violations of the routed block, once the block is seen to place
    the netlist's cell; violations are None where the router stopped at a pin."""
    cell = netlist_cell(netlist)
    masters = placed_masters(placed_def)
    if masters[cell] == 0:
        raise BuildError(f"{placed_def}: the block places no {cell}, the cell of {netlist}")
    return read_log(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sarto.block.bench",
                                     description="Print the router's figures of a placed and routed block.")
    parser.add_argument("--log", required=True, help="OpenROAD log of the detailed routing")
    parser.add_argument("--placed", required=True, help="DEF of the placed block")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST") or None,
                        help="extracted netlist of a cell that the block must place "
                             "(default $SIGNOFF_NETLIST)")
    arguments = parser.parse_args(argv)
    if not arguments.netlist:
        parser.error("--netlist is required where SIGNOFF_NETLIST is not set")

    try:
        figures = measure(arguments.log, arguments.placed, arguments.netlist)
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A stopped router leaves the pin row its count and the violation row no value, and both fail.
    print("\n".join(figure_lines(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
