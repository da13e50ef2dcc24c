"""Figure lines for sign-off"""

import sys


def print_figures(figures, tool, digits):
    """Print each figure as 'name = value'; a failed one is reported on stderr.

    figures holds (name, value) pairs, where value is an int, a float or the
    exception that stopped its measurement. Returns the exit code.
    """
    failed = False
    for name, value in figures:
        if isinstance(value, Exception):
            print(f"{tool}: {name} not measured: {value}", file=sys.stderr)
            failed = True
        elif isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.{digits}f}")
    return 1 if failed else 0
