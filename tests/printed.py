# ------------------------------------------------------------------------------------------------
# printed.py  figures of a measurement script's output
# ------------------------------------------------------------------------------------------------


def figures(stdout):
    """The "name = value" lines of stdout as a dict of floats."""
    values = {}
    for line in stdout.strip().splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values
