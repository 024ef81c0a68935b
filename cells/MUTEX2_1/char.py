# Characterisation entry of MUTEX2_1

from char.cells import Arc, Cell, Step, arc

# Mutex: a grant follows its request while the other grant is low
MUTEX2_1 = Cell(
    name="MUTEX2_1", inputs=["R1", "R2"], outputs=["G1", "G2"],
    statetable=("R1 R2", "G1Q G2Q", ["L L : - - : L L", "H L : - - : H L", "L H : - - : L H",
                                     "H H : H L : H L", "H H : L H : L H", "H H : L L : X X"]),
    functions={"G1": "G1Q", "G2": "G2Q"},
    experiments={
        "R1": [({"R1": 0, "R2": 1}, [Step("R1", 1, hidden=True), Step("R1", 0, hidden=True)]),
               ({"R1": 0, "R2": 0}, [
                   Step("R1", 1, arc("G1", "rise", "!R2")), Step("R1", 0, arc("G1", "fall", "!R2")),
                   Step("R1", 1), Step("R2", 1),
                   Step("R1", 0, (Arc("G1", "fall", "R2"), Arc("G2", "rise", "R2")))])],
        "R2": [({"R1": 1, "R2": 0}, [Step("R2", 1, hidden=True), Step("R2", 0, hidden=True)]),
               ({"R1": 0, "R2": 0}, [
                   Step("R2", 1, arc("G2", "rise", "!R1")), Step("R2", 0, arc("G2", "fall", "!R1")),
                   Step("R2", 1), Step("R1", 1),
                   Step("R2", 0, (Arc("G2", "fall", "R1"), Arc("G1", "rise", "R1")))])],
    },
    leakage=[("!R1 & !R2", [["00"]]), ("R1 & !R2", [["10"]]), ("!R1 & R2", [["01"]]),
             ("R1 & R2", [["10", "11"], ["01", "11"]])],
    settle_per_farad=4e4,             # a grant rises through two PMOS fed from a NAND output
    inner={"o1": "G1", "o2": "G2"},
    reason=("Both requests never rise in one step: from two idle requests the winner is decided "
            "by metastability, which no table can name. The skew bench covers it."),
)
