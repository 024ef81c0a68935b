# Characterisation entry of ACP2_1

from char.cells import Cell, Step, arc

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
