"""Exit statuses of the commands, and the line that ends a run judged against targets."""

DONE = 0
BAD_INPUT = 2
UNMET = 3


def count_line(unmet):
    if not unmet:
        return "all targets met"
    return f"{unmet} target{'s' if unmet > 1 else ''} unmet"


def of(unmet):
    return UNMET if unmet else DONE
