# ------------------------------------------------------------------------------
# test_logic_trim_table.py  Generated trim table of kc_control
# ------------------------------------------------------------------------------

import pytest

from kohlinkclock import calibration
from tests.logic import trim_table


def test_rtl_holds_the_generated_table():
    table, limit = trim_table.parse(trim_table.RTL.read_text())
    assert table == calibration.trim_thresholds()
    assert limit == trim_table.gain_limit()


def test_known_table_ends():
    # 1512 / 12.5 = 120.96 and 1512 / 43.5 = 34.76 trim units a count; 1512 / 11.5 = 131.5
    table, limit = trim_table.parse(trim_table.block())
    assert (table[0], table[16], table[31], limit) == (121, 54, 35, 132)


def test_table_edges_follow_the_rule():
    table, limit = trim_table.parse(trim_table.block())
    for code, threshold in enumerate(table):
        assert calibration.trim_from_counts(0, threshold)[0] <= code
        assert calibration.trim_from_counts(0, threshold - 1)[0] > code or code == 31
    assert calibration.trim_from_counts(0, limit) == (0, False)
    assert calibration.trim_from_counts(0, limit - 1) == (0, True)
    assert calibration.trim_from_counts(0, table[31] - 1) == (31, False)


def test_garbled_blocks_fail():
    good = trim_table.block()
    with pytest.raises(trim_table.TableError):
        trim_table.parse(good.replace(trim_table.END, ""))
    with pytest.raises(trim_table.TableError):
        trim_table.parse(good.replace("5'd7:", "5'd8:"))
    with pytest.raises(trim_table.TableError):
        trim_table.parse(good.replace("localparam int GAIN_LIMIT", "localparam int LIMIT"))
    with pytest.raises(trim_table.TableError):
        trim_table.parse(good + "\n" + good)
