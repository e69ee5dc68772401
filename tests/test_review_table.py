import re

import pytest

from conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"
COLUMNS = ["id", "failing case", "severity", "fix, or reason for none", "covered by"]
SEVERITIES = {"high", "medium", "low"}
IDS = ([f"R{i}" for i in range(1, 13)] + [f"S{i}" for i in range(1, 5)]
       + ["T1", "P1", "P2", "P3", "P4", "X1"] + [f"L{i}" for i in range(1, 6)] + ["G1", "A1", "A2", "A3", "A4", "A5"])


class TableError(ValueError):
    pass


def parse_rows(text):
    """Rows of the first list-table, each a list of cell texts."""
    if ".. list-table::" not in text:
        raise TableError("no list-table in the review table")
    body = text.split(".. list-table::", 1)[1]
    rows = []
    for line in body.splitlines()[1:]:
        if not line.strip() or line.lstrip().startswith(":"):
            continue
        if not line.startswith("   "):
            break
        row_start = re.match(r"^   \* - ?(.*)$", line)
        cell_start = re.match(r"^     - ?(.*)$", line)
        if row_start:
            rows.append([row_start.group(1).strip()])
        elif cell_start and rows:
            rows[-1].append(cell_start.group(1).strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] = (rows[-1][-1] + " " + line.strip()).strip()
        else:
            raise TableError(f"unparsed line in the review table: {line!r}")
    if not rows:
        raise TableError("the review table has no rows")
    return rows


def check_table(text, root):
    """Problems found in the table text; an empty list means the table holds."""
    rows = parse_rows(text)
    problems = []
    if rows[0] != COLUMNS:
        problems.append(f"header {rows[0]} is not {COLUMNS}")
    seen = []
    for row in rows[1:]:
        name = row[0] if row else "?"
        if len(row) != len(COLUMNS) or not all(row):
            problems.append(f"{name}: {len(row)} columns, {sum(1 for c in row if c)} filled; need {len(COLUMNS)}")
            continue
        seen.append(name)
        if row[2] not in SEVERITIES:
            problems.append(f"{name}: severity {row[2]!r}")
        cover = row[4]
        files = re.findall(r"``([\w./-]+/[\w.-]+|\.[\w.-]+)``", cover)
        if not files and not cover.startswith("open"):
            problems.append(f"{name}: covered by names no file and is not open")
        for f in files:
            if not (root / f).exists():
                problems.append(f"{name}: covering file {f} is missing")
    for want in IDS:
        if want not in seen:
            problems.append(f"row {want} is missing")
    return problems


def test_review_table_holds():
    assert check_table(TABLE.read_text(), ROOT) == []


def test_row_with_a_missing_column_fails():
    text = TABLE.read_text()
    cut = re.sub(r"(   \* - R4\n(?:     - .*\n(?:       .*\n)*){3})     - .*\n(?:       .*\n)*", r"\1", text)
    assert cut != text
    assert any(p.startswith("R4: 4 columns") for p in check_table(cut, ROOT))


def test_empty_cell_fails():
    text = re.sub(r"(   \* - R11\n     -) the ignore list[^\n]*\n", r"\1\n", TABLE.read_text())
    assert "the ignore list" not in text
    assert any(p.startswith("R11:") for p in check_table(text, ROOT))


def test_missing_covering_file_fails():
    text = TABLE.read_text().replace("``tests/test_tracked.py``", "``tests/test_nofile.py``")
    assert "test_nofile" in text
    assert "R11: covering file tests/test_nofile.py is missing" in check_table(text, ROOT)


def test_bad_severity_fails():
    text = re.sub(r"(   \* - R10\n(?:     - .*\n(?:       .*\n)*))     - low\n", r"\1     - minor\n", TABLE.read_text())
    assert "R10: severity 'minor'" in check_table(text, ROOT)


def test_dropped_row_fails():
    text = re.sub(r"   \* - S4\n(?:     - .*\n(?:       .*\n)*)+", "", TABLE.read_text())
    assert "row S4 is missing" in check_table(text, ROOT)


def test_garbled_table_fails():
    with pytest.raises(TableError, match="no list-table"):
        check_table("Design review table\n\n| id | case |\n", ROOT)
    with pytest.raises(TableError, match="unparsed line"):
        check_table(".. list-table::\n\n   * - id\n   x stray\n", ROOT)
