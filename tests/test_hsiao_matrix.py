import itertools
import re
import subprocess
import sys

import pytest

from sarto import ROOT

SYNDROME = ROOT / "block" / "syndrome"
CHECK_BITS = 8


def data_columns(text):
    """The data columns of the header, data[0] first."""
    found = re.findall(r"8'b([01]{8}),?\s*// data\[(\d+)\]", text)
    columns = {int(index): int(bits, 2) for bits, index in found}
    if sorted(columns) != list(range(len(found))):
        raise ValueError("the data columns are not numbered 0 to N-1 once each")
    return [columns[index] for index in range(len(columns))]


def weight(column):
    return bin(column).count("1")


def hsiao_faults(columns):
    """What breaks Hsiao's rule in a matrix of these data columns and the unit check columns:
    columns that are even, repeated or unit, a total weight above the least, rows unequal by more
    than one."""
    faults = []
    unit = [1 << row for row in range(CHECK_BITS)]
    every = columns + unit
    if any(weight(column) % 2 == 0 for column in columns):
        faults.append("an even column")
    if len(set(every)) != len(every):
        faults.append("a repeated column")
    # The least weight: every weight-3 column before any of weight 5, and so on
    weights = sorted(weight(column) for column in columns)
    least = []
    for odd in range(3, CHECK_BITS + 1, 2):
        least += [odd] * len(list(itertools.combinations(range(CHECK_BITS), odd)))
    if sum(weights) > sum(least[:len(columns)]):
        faults.append("more than the least total weight")
    rows = [sum(column >> row & 1 for column in every) for row in range(CHECK_BITS)]
    if max(rows) - min(rows) > 1:
        faults.append("rows unequal by more than one")
    return faults


@pytest.fixture(scope="module")
def columns():
    return data_columns((SYNDROME / "hsiao_72_64.vh").read_text())


# THE COMMITTED MATRIX

def test_the_matrix_has_56_columns_of_weight_three_and_8_of_weight_five(columns):
    assert len(columns) == 64
    assert sorted(weight(column) for column in columns) == [3] * 56 + [5] * 8


def test_the_matrix_keeps_hsiao_rule(columns):
    assert hsiao_faults(columns) == []


def test_every_row_covers_27_bits(columns):
    rows = [sum(column >> row & 1 for column in columns) + 1 for row in range(CHECK_BITS)]
    assert rows == [27] * 8


def test_every_single_error_has_its_own_odd_syndrome_and_every_double_error_an_even_one(columns):
    every = columns + [1 << row for row in range(CHECK_BITS)]
    singles = set(every)
    for first, second in itertools.combinations(every, 2):
        double = first ^ second
        assert double != 0 and weight(double) % 2 == 0 and double not in singles


def test_the_committed_header_is_what_its_generator_writes():
    written = subprocess.run([sys.executable, str(SYNDROME / "write_matrix.py")], capture_output=True,
                             text=True, check=True).stdout
    assert written == (SYNDROME / "hsiao_72_64.vh").read_text()


# THE RULE CHECK ITSELF

@pytest.mark.parametrize("index, column, fault", [
    (0, 0b00000011, "an even column"),
    (1, 0b00000111, "a repeated column"),            # data[0]'s column again
    (0, 0b00000001, "a repeated column"),            # the column of check bit 0
    (0, 0b01111111, "more than the least total weight"),
])
def test_one_column_changed_breaks_the_rule(columns, index, column, fault):
    broken = list(columns)
    broken[index] = column
    assert fault in hsiao_faults(broken)


def test_rows_unequal_by_two_break_the_rule(columns):
    # A weight-5 column moved by one bit takes a unit of coverage from one row to another: 26 and 28.
    index = columns.index(0b11111000)
    broken = list(columns)
    broken[index] = 0b11110100
    assert 0b11110100 not in columns
    assert "rows unequal by more than one" in hsiao_faults(broken)


def test_rows_unequal_by_one_keep_the_rule(columns):
    # Without one weight-5 column, five rows cover 26 bits and three cover 27.
    assert hsiao_faults(columns[:-1]) == []
