# Characterisation entry of C2R_1

from char.cells import Cell, Step, arc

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
        # Y falls on R from each state that holds Y high, each state its own when
        "R": [({"A": 0, "B": 0, "R": 1}, [Step("R", 0, hidden=True), Step("R", 1, hidden=True)]),
              ({"A": 1, "B": 1, "R": 1}, [
            Step("R", 0, arc("Y", "rise", "A & B")),
            Step("R", 1, arc("Y", "fall", "A & B")),
            Step("R", 0, arc("Y", "rise", "A & B")), Step("A", 0), Step("R", 1, arc("Y", "fall", "!A & B")),
            Step("A", 1), Step("R", 0, arc("Y", "rise", "A & B")), Step("B", 0),
            Step("R", 1, arc("Y", "fall", "A & !B"))])],
    },
    leakage=[("!A & !B & !R", [["000"]]), ("A & B & !R", [["110"]]),
             ("A & !B & !R", [["000", "100"], ["110", "100"]]),
             ("!A & B & !R", [["000", "010"], ["110", "010"]]),
             ("R", [["001"], ["101"], ["011"], ["111"]])],
    constraints=[("R", "A", "B"), ("R", "B", "A")],
)
