from kisa_gmid.layout.cells import pseudores
from kisa_gmid.layout.tech import RULES, box, snap

NAME = "lna_input_res"
BLOCK = "input_res"


def build(layout, sizes):
    entry = pseudores.block(sizes, BLOCK)
    top, terminals, _, metal1_ring = pseudores.stacks(layout, NAME, entry, "diode")

    # well line up onto the ring's top side, at VSS
    line = terminals["well_line"]
    ring_top = metal1_ring[1]
    middle = (ring_top[1] + ring_top[3]) / 2
    size = RULES["via1.size"]
    x = (line[0] + line[2]) / 2
    box(top, "via1", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2)
    reach = snap(middle + size / 2 + RULES["via1.enclose_end"])
    box(top, "met2", line[0], line[1], line[2], reach)
    return top
