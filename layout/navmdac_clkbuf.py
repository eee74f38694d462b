"""Draw navmdac_clkbuf from its schematic netlist and write build/layout/navmdac_clkbuf.gds."""

import re
import sys

from navmdac_decode import draw_logic


def buffer_of(name):
    """xmn_p1e_c and xmp_trin_a2 are of buffers p1e_c and trin_a."""
    found = re.match(r"m[np]_(.+?)\d*$", name)
    if not found:
        sys.exit(f"{name} does not name its kind")
    return found.group(1)


draw_logic("navmdac_clkbuf", ["p1", "p1e", "p2", "p2e", "cal_strobe", "cal"], buffer_of)
