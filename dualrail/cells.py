from dataclasses import dataclass


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    inner: tuple
    matched: tuple

    @property
    def ports(self):
        return self.inputs + self.outputs + ("VDD", "VSS", "VPB", "VNB")


# inner nets are the ones labelled in the layout; matched rails must carry the same load
CELLS = {
    cell.name: cell
    for cell in (
        Cell("drt__c2_1", ("A", "B"), ("Y",), ("n", "ma", "mb", "pa", "pb"), ("A", "B")),
        Cell("drt__nor2b_1", ("A", "B"), ("Y",), ("pa", "pb"), ("A", "B")),
        Cell("drt__or3b_1", ("A", "B", "C"), ("Y",), ("n", "pa", "pb", "pc", "pab", "pbc", "pca"),
             ("A", "B", "C")),
        Cell("drt__or3dummy_1", ("A",), ("Y",),
             ("n", "pa", "pb", "pc", "pab", "pbc", "pca", "db", "dc", "hi", "lo"), ()),
    )
}


def cell(name):
    if name not in CELLS:
        raise KeyError(f"{name} is not a cell with benches")
    return CELLS[name]
