# Figures printed by a bench


def figures(output):
    """Each "name = number" line of a bench's output, as a dict."""
    found = {}
    for line in output.splitlines():
        if " = " in line:
            key, value = line.split(" = ")
            found[key] = float(value)
    return found
