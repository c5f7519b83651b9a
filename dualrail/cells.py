from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    inner: tuple
    matched: tuple
    function: str = None
    legal: str = None
    kit: str = None

    @property
    def ports(self):
        return self.inputs + self.outputs + ("VDD", "VSS", "VPB", "VNB")


# inner nets are the ones labelled in the layout; matched rails must carry the same load.
# function is Liberty's (none for the C-element, which is a statetable), legal the inputs that
# the protocol presents, and kit the nearest sky130_fd_sc_hd cell, whose index the tables take
CELLS = {
    cell.name: cell
    for cell in (
        Cell("drt__c2_1", ("A", "B"), ("Y",), ("n", "ma", "mb", "pa", "pb"), ("A", "B"),
             kit="sky130_fd_sc_hd__maj3_1"),
        Cell("drt__nor2b_1", ("A", "B"), ("Y",), ("pa", "pb"), ("A", "B"),
             function="!(A|B)", legal="!(A&B)", kit="sky130_fd_sc_hd__nor2_1"),
        Cell("drt__or3b_1", ("A", "B", "C"), ("Y",), ("n", "pa", "pb", "pc", "pab", "pbc", "pca"),
             ("A", "B", "C"), function="(A|B|C)", legal="!(A&B)&!(B&C)&!(C&A)", kit="sky130_fd_sc_hd__or3_1"),
        Cell("drt__or3dummy_1", ("A",), ("Y",),
             ("n", "pa", "pb", "pc", "pab", "pbc", "pca", "db", "dc", "hi", "lo"), (),
             function="A", kit="sky130_fd_sc_hd__or3_1"),
        Cell("drt__nor3b_1", ("A", "B", "C"), ("Y",), ("pa", "pb", "pc", "pab", "pbc", "pca"), ("A", "B", "C"),
             function="!(A|B|C)", legal="!(A&B)&!(B&C)&!(C&A)", kit="sky130_fd_sc_hd__nor2_1"),
        Cell("drt__inv_1", ("A",), ("Y",), (), (), function="!A", kit="sky130_fd_sc_hd__inv_1"),
        Cell("drt__inv_2", ("A",), ("Y",), (), (), function="!A", kit="sky130_fd_sc_hd__inv_2"),
        Cell("drt__tiehi_1", (), ("HI",), ("lo",), (), function="1"),
        Cell("drt__tielo_1", (), ("LO",), ("hi",), (), function="0"),
    )
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"{name} is not a cell with benches")
    return CELLS[name]
