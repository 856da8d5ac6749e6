"""The unit of a test: what tests/schedule.py hands a worker whole and tests/budget.py sums costs over.
Standard library only (budget.py runs with the machine's python3)."""


def unit_of(nodeid: str) -> str:
    """The unit of a node id as xdist's loadgroup mode writes it: 'path::name[params]@group' for a test
    of an xdist_group ('@group'), else 'path::name[params]' (the module, 'path')."""
    at, bracket = nodeid.rfind("@"), nodeid.rfind("]")
    if at > bracket:  # an '@' inside a parameter is no group
        return "@" + nodeid[at + 1:]
    return nodeid.split("::", 1)[0]
