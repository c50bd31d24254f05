"""The fine code as the DCOs take it: a thermometer of equal unary cells over a few binary bits."""

BITS = 8
BINARY_BITS = 4
CELL_UNITS = 1 << BINARY_BITS
CELLS = (1 << (BITS - BINARY_BITS)) - 1

THERMOMETER = [f"ft{cell}" for cell in range(CELLS - 1, -1, -1)]
BINARY = [f"f{bit}" for bit in range(BINARY_BITS - 1, -1, -1)]
LINES = THERMOMETER + BINARY


def levels(code):
    """Level of each line for a fine code, ft0 being the first cell to turn on."""
    code = int(code)
    if not 0 <= code < 1 << BITS:
        raise ValueError(f"fine code {code} out of range")
    cells = code >> BINARY_BITS
    result = {f"ft{cell}": int(cell < cells) for cell in range(CELLS)}
    result.update({f"f{bit}": (code >> bit) & 1 for bit in range(BINARY_BITS)})
    return result


def code_of(lines):
    """Fine code from the levels of the lines, which must hold a thermometer."""
    cells = [int(lines[f"ft{cell}"]) for cell in range(CELLS)]
    count = sum(cells)
    if cells != [1] * count + [0] * (CELLS - count):
        raise ValueError(f"fine thermometer {cells[::-1]} is not a thermometer code")
    return (count << BINARY_BITS) | sum(int(lines[f"f{bit}"]) << bit for bit in range(BINARY_BITS))


def code_of_words(therm, binary):
    """Fine code from the thermometer word (ft0 in bit 0) and the binary word, each masked to its width."""
    lines = {f"ft{cell}": (therm >> cell) & 1 for cell in range(CELLS)}
    lines.update({f"f{bit}": (binary >> bit) & 1 for bit in range(BINARY_BITS)})
    return code_of(lines)


def changed(old, new):
    """Lines that a step from one code to another moves, with their new levels."""
    before, after = levels(old), levels(new)
    return {line: after[line] for line in LINES if before[line] != after[line]}
