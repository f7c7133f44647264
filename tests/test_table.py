from slatik.table import simple


def test_columns_as_wide_as_their_widest_cell():
    text = simple(["Row", "Value"], [["s21_b1", "13.6"], ["i_on", "7.37"]])
    assert text.splitlines() == ["====== =====", "Row    Value", "====== =====", "s21_b1 13.6", "i_on   7.37",
                                 "====== ====="]
