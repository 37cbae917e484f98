"""Tables of generated documents that keep a row a run."""


def table_lines(header, rows):
    """The table's head, its rule and a line a row."""
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(row) + " |" for row in rows)]


def table_rows(text, header, document, error):
    """The rows of the table under header in a document's text, as tuples of cells; a document without the
    table has none, and a row of another width raises error."""
    lines = text.splitlines()
    head = table_lines(header, [])[0]
    if head not in lines:
        return []
    rows = []
    for line in lines[lines.index(head) + 2:]:
        if not line.startswith("|"):
            break
        cells = tuple(cell.strip() for cell in line.strip().strip("|").split("|"))
        if len(cells) != len(header):
            raise error(f"{document} holds a row of {len(cells)} cells, not {len(header)}: {line[:80]}")
        rows.append(cells)
    return rows


def merged(rows, new, key):
    """The rows with new in place of the row whose first key cells are new's, or after the others."""
    kept = [new if row[:key] == new[:key] else row for row in rows]
    return kept if new in kept else kept + [new]
