# Characterisation entry of C2_1

from char.cells import Cell, Step, arc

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
