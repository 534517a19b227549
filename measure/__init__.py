# ------------------------------------------------------------------------------
# __init__.py    Cleduty measurements on ngspice records
# ------------------------------------------------------------------------------


class MeasureError(Exception):
    """An input or result that cannot give a figure."""
