import array_map
import pytest

from conftest import ROOT


def test_pairs_cancel_a_linear_gradient():
    rows = array_map.table()
    place = {bit: (row, column) for _, bit, row, column in rows if bit}
    for bit in range(1, 63, 2):
        first, second = place[bit], place[bit + 1]
        assert first[0] + second[0] == 7 and first[1] + second[1] == 7


def test_committed_table_reads_back():
    rows = array_map.read_table(ROOT / "layout" / "array_map.csv")
    assert sorted(bit for _, bit, _, _ in rows if bit) == list(range(1, 64))
    assert len({(row, column) for _, _, row, column in rows}) == 64


def test_a_duplicated_position_fails(tmp_path):
    text = (ROOT / "layout" / "array_map.csv").read_text().replace("bit2,2,7,7", "bit2,2,0,0")
    broken = tmp_path / "map.csv"
    broken.write_text(text)
    with pytest.raises(SystemExit):
        array_map.read_table(broken)
