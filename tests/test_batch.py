"""The shared SPICE line reader of the benches and the block's sleep check."""

from sameheightsynth import batch


def test_continuation_lines_join_the_line_above():
    text = ".subckt cell A\n+ B Y\nX1 A B Y nand\n+ w=1\n.ends\n"
    assert batch.joined_lines(text) == [".subckt cell A  B Y", "X1 A B Y nand  w=1", ".ends"]


def test_a_leading_continuation_stays_a_line_of_its_own():
    assert batch.joined_lines("+ orphan\nR1 a b 1\n") == ["+ orphan", "R1 a b 1"]
