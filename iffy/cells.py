# ------------------------------------------------------------------------------
#  cells.py    library cells, pins and arcs
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    related: str
    output:  str
    sense:   str
    side:    tuple = ()
    timing_type: str = "combinational"

    @property
    def when(self):
        return "&".join(pin if level else "!" + pin for pin, level in self.side)

    @property
    def name(self):
        return f"{self.related}_{self.output}"


@dataclass(frozen=True)
class CellSpec:
    name:     str
    inputs:   tuple
    output:   str
    function: str
    arcs:     tuple
    attributes: dict = field(default_factory=dict)


PG_TYPES = {
    "KAPWR": "backup_power",
    "VPWR":  "primary_power",
    "VGND":  "primary_ground",
    "VPB":   "nwell",
    "VNB":   "pwell",
}

RAILS = {"KAPWR": "vdd", "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}


# ------------------------------------------------------------------------------
#  Cell table
# ------------------------------------------------------------------------------

CELLS = {
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1": CellSpec(
        name="sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
        inputs=("A",), output="Y", function="!A",
        arcs=(Arc("A", "Y", "negative_unate"),),
    ),
}


def spec(name):
    if name not in CELLS:
        raise KeyError(f"cell {name} is not in the library's cell table")
    return CELLS[name]
