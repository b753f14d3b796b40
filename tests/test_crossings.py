# Crossing-run reader tests
import pytest

from taplog.crossings import read_values


def test_values_are_read(tmp_path):
    print("a values file with its columns is read row by row")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndelay_crossings,slow_vdd_high,118.34,ns,extracted\n")
    rows = read_values(path)
    assert rows[0]["where"] == "slow_vdd_high" and float(rows[0]["value"]) == pytest.approx(118.34)


def test_missing_or_garbled_values_fail(tmp_path):
    print("a missing file, an empty one or one without the columns must fail")
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "nothing.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(ValueError):
        read_values(empty)
    other = tmp_path / "other.csv"
    other.write_text("name,figure\nx,1\n")
    with pytest.raises(ValueError):
        read_values(other)
