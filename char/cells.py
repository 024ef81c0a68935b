# Cells to characterise

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Arc:
    """An output edge that a driven pin edge causes, and the side state that allows it."""
    output: str
    edge: str            # rise or fall, of the output
    when: str            # Liberty condition on the other inputs, "" for any


@dataclass(frozen=True)
class Step:
    pin: str
    value: int
    arcs: tuple = ()
    hidden: bool = False  # the output holds: the step gives the pin's own energy


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    statetable: tuple     # (inputs, internal nodes, rows)
    functions: dict       # output -> internal node
    experiments: dict     # driven pin -> sequences of (start vector, steps)
    leakage: list         # (Liberty condition, paths of input vectors in the inputs' order)
    constraints: list = field(default_factory=list)
    settle_per_farad: float = 1.2e4   # window of a step past its edge, per farad of load (s/F)
    inner: dict = field(default_factory=dict)   # state node -> the output it inverts
    reason: str = ""      # why the cell's sequence is what it is


def arc(output, edge, when=""):
    return (Arc(output, edge, when),)


# Muller C-element
C2_1 = Cell(
    name="C2_1", inputs=["A", "B"], outputs=["Y"],
    statetable=("A B", "IQ", ["L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N"]),
    functions={"Y": "IQ"},
    inner={"x": "Y"},
    experiments={
        "A": [({"A": 0, "B": 0}, [Step("A", 1, hidden=True), Step("A", 0, hidden=True)]),
              ({"A": 0, "B": 0}, [Step("B", 1), Step("A", 1, arc("Y", "rise", "B")),
                                  Step("B", 0), Step("A", 0, arc("Y", "fall", "!B"))])],
        "B": [({"A": 0, "B": 0}, [Step("B", 1, hidden=True), Step("B", 0, hidden=True)]),
              ({"A": 0, "B": 0}, [Step("A", 1), Step("B", 1, arc("Y", "rise", "A")),
                                  Step("A", 0), Step("B", 0, arc("Y", "fall", "!A"))])],
    },
    leakage=[("!A & !B", [["00"]]), ("A & B", [["11"]]),
             ("A & !B", [["00", "10"], ["11", "10"]]), ("!A & B", [["00", "01"], ["11", "01"]])],
)

# C-element with reset: R high forces Y low. Recovery and removal of R are taken against A
# falling with B high. Released before A falls, R lets A and B set Y high and A's fall leaves
# it there; still held, R keeps Y low. The same holds with A and B swapped.
C2R_1 = Cell(
    name="C2R_1", inputs=["A", "B", "R"], outputs=["Y"],
    statetable=("A B R", "IQ", ["- - H : - : L", "L L L : - : L", "H H L : - : H",
                                "L H L : - : N", "H L L : - : N"]),
    functions={"Y": "IQ"},
    inner={"x": "Y"},
    experiments={
        "A": [({"A": 0, "B": 0, "R": 0}, [Step("A", 1, hidden=True), Step("A", 0, hidden=True)]),
              ({"A": 0, "B": 0, "R": 0}, [Step("B", 1), Step("A", 1, arc("Y", "rise", "B & !R")),
                                          Step("B", 0), Step("A", 0, arc("Y", "fall", "!B & !R"))])],
        "B": [({"A": 0, "B": 0, "R": 0}, [Step("B", 1, hidden=True), Step("B", 0, hidden=True)]),
              ({"A": 0, "B": 0, "R": 0}, [Step("A", 1), Step("B", 1, arc("Y", "rise", "A & !R")),
                                          Step("A", 0), Step("B", 0, arc("Y", "fall", "!A & !R"))])],
        # Y falls on R from each state that holds Y high; the table takes the slowest
        "R": [({"A": 0, "B": 0, "R": 1}, [Step("R", 0, hidden=True), Step("R", 1, hidden=True)]),
              ({"A": 1, "B": 1, "R": 1}, [
            Step("R", 0, arc("Y", "rise", "A & B")),
            Step("R", 1, arc("Y", "fall")),
            Step("R", 0, arc("Y", "rise", "A & B")), Step("A", 0), Step("R", 1, arc("Y", "fall")),
            Step("A", 1), Step("R", 0, arc("Y", "rise", "A & B")), Step("B", 0),
            Step("R", 1, arc("Y", "fall"))])],
    },
    leakage=[("!A & !B & !R", [["000"]]), ("A & B & !R", [["110"]]),
             ("A & !B & !R", [["000", "100"], ["110", "100"]]),
             ("!A & B & !R", [["000", "010"], ["110", "010"]]),
             ("R", [["001"], ["101"], ["011"], ["111"]])],
    constraints=[("R", "A", "B"), ("R", "B", "A")],
)

# Asymmetric C-element: A common, B plus
ACP2_1 = Cell(
    name="ACP2_1", inputs=["A", "B"], outputs=["Y"],
    statetable=("A B", "IQ", ["L - : - : L", "H H : - : H", "H L : - : N"]),
    functions={"Y": "IQ"},
    inner={"x": "Y"},
    experiments={
        "A": [({"A": 0, "B": 0}, [Step("A", 1, hidden=True), Step("A", 0, hidden=True)]),
              ({"A": 0, "B": 1}, [Step("A", 1, arc("Y", "rise", "B")), Step("A", 0, arc("Y", "fall", "B")),
                                  Step("A", 1), Step("B", 0), Step("A", 0, arc("Y", "fall", "!B"))])],
        "B": [({"A": 0, "B": 0}, [Step("B", 1, hidden=True), Step("B", 0, hidden=True)]),
              ({"A": 1, "B": 1}, [Step("B", 0, hidden=True), Step("B", 1, hidden=True)]),
              ({"A": 0, "B": 0}, [Step("A", 1), Step("B", 1, arc("Y", "rise", "A"))])],
    },
    leakage=[("!A & !B", [["00"]]), ("A & B", [["11"]]),
             ("A & !B", [["00", "10"], ["11", "10"]]), ("!A & B", [["01"]])],
)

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

CELLS = {c.name: c for c in (C2_1, C2R_1, ACP2_1, MUTEX2_1)}


def next_state(cell, inputs, state):
    """The internal nodes after the inputs settle, by the cell's statetable; None for X."""
    names, nodes, rows = cell.statetable
    names, nodes = names.split(), nodes.split()
    for row in rows:
        given, current, after = (part.split() for part in row.split(":"))
        if not all(g == "-" or (g == "H") == bool(inputs[n]) for g, n in zip(given, names)):
            continue
        if not all(c == "-" or (c == "H") == bool(state[n]) for c, n in zip(current, nodes)):
            continue
        out = {}
        for a, n in zip(after, nodes):
            out[n] = {"H": 1, "L": 0, "N": state[n], "X": None}[a]
        return out
    raise ValueError(f"{cell.name}: no statetable row for {inputs} in state {state}")


def outputs_after(cell, vectors, state=None):
    """Output levels after a sequence of input vectors, from a state of all zeros."""
    names, nodes, _ = cell.statetable
    state = state or {n: 0 for n in nodes.split()}
    for v in vectors:
        state = next_state(cell, v, state)
    return {o: state[cell.functions[o]] for o in cell.outputs}, state


def vector(cell, bits):
    return {p: int(b) for p, b in zip(cell.inputs, bits)}
