# ============================================================================
# records.py                reStructuredText tables for the record scripts
# ============================================================================


def list_table(header, rows, widths=None):
    """Lines of a list-table, the header first; an empty cell is a blank."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(map(str, widths)))
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   {'*' if position == 0 else ' '} - {cell if cell != '' else ' '}"
                  for position, cell in enumerate(row)]
    return lines + [""]
