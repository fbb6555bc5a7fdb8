"""Code table of a function run, read from its ngspice log."""

import re
import sys

READ = re.compile(r"^read (\d+) at (\S+) code (\S+) wanted (\S+)\s*$")


class TableError(ValueError):
    """The log holds no readable code table."""


def _code(text, line):
    try:
        value = float(text)
    except ValueError:
        raise TableError(f"unreadable code {text!r} in: {line}") from None
    if value != int(value) or not 0 <= value <= 15:
        raise TableError(f"code {text!r} is not a 4-bit code in: {line}")
    return int(value)


def parse(lines):
    """Rows of (index, time in s, code read, code wanted) from the log's read lines."""
    rows = []
    for line in lines:
        line = line.strip()
        if not line.startswith("read "):
            continue
        match = READ.match(line)
        if not match:
            raise TableError(f"unparsed read line: {line}")
        index, time, code, wanted = match.groups()
        try:
            time = float(time)
        except ValueError:
            raise TableError(f"unreadable time {time!r} in: {line}") from None
        rows.append((int(index), time, _code(code, line), _code(wanted, line)))
    if not rows:
        raise TableError("the log holds no read lines")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise TableError("the read lines are not numbered 0, 1, 2, ... in order")
    return rows


def format_rows(rows):
    lines = [f"{'read':>4}  {'time (us)':>9}  {'Q[3:0]':>6}  {'wanted':>6}"]
    for index, time, code, wanted in rows:
        mark = "" if code == wanted else "  wrong"
        lines.append(f"{index:>4}  {time * 1e6:>9.3f}  {code:04b}{'':>2}  {wanted:04b}{'':>2}{mark}")
    wrong = sum(code != wanted for _, _, code, wanted in rows)
    lines.append(f"{wrong} wrong of {len(rows)} codes")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m sentad.table RUN_LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8", errors="replace") as handle:
            rows = parse(handle)
    except (OSError, TableError) as error:
        print(f"sentad.table: {error}", file=sys.stderr)
        return 1
    print(format_rows(rows))
    return 0 if all(code == wanted for _, _, code, wanted in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
