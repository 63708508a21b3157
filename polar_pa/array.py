"""Names of the array's probe nodes, as the benches save them."""

ROWS = COLUMNS = 8


def cells(prefix="xpa.xarray."):
    return [f"{prefix}xr{row}c{column}" for row in range(ROWS) for column in range(COLUMNS)]
