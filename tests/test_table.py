import pytest

from sentad import table


LOG = """\
Circuit: sentad function sequence at mid trim code
read 0 at 5.56e-07 code 0 wanted 0
read 1 at 1.122e-06 code 1 wanted 1
read 2 at 1.688e-06 code 5 wanted 3
errors = 1
"""


def test_rows_and_wrong_code_are_read():
    rows = table.parse(LOG.splitlines())
    assert rows == [(0, 5.56e-07, 0, 0), (1, 1.122e-06, 1, 1), (2, 1.688e-06, 5, 3)]
    text = table.format_rows(rows)
    assert "0101    0011    wrong" in text
    assert text.splitlines()[-1] == "1 wrong of 3 codes"


def test_bits_are_not_reversed():
    text = table.format_rows([(0, 1e-6, 1, 1), (1, 2e-6, 8, 8)])
    assert "0001" in text.splitlines()[1]
    assert "1000" in text.splitlines()[2]


@pytest.mark.parametrize("log", [
    "",
    "errors = 0\n",
    "read 0 at 5e-07 code zero wanted 0\n",
    "read 0 at 5e-07 code 16 wanted 0\n",
    "read 0 at 5e-07 code 1.5 wanted 1\n",
    "read 0 at 5e-07 code 1\n",
    "read 1 at 5e-07 code 1 wanted 1\n",
])
def test_garbled_logs_fail(log):
    with pytest.raises(table.TableError):
        table.parse(log.splitlines())


def test_missing_log_fails(tmp_path, capsys):
    assert table.main(["table", str(tmp_path / "missing.log")]) == 1
    assert "sentad.table" in capsys.readouterr().err
