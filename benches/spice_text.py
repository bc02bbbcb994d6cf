def wrap(items, head, width=100):
    """SPICE lines of head and items, continued with '+' past width characters."""
    lines, cur = [], head
    for it in items:
        if len(cur) + 1 + len(it) > width:
            lines.append(cur)
            cur = "+"
        cur += " " + it
    lines.append(cur)
    return lines
