# ------------------------------------------------------------------------------
# bomvar: the reduction tools' one error, naming the file
# ------------------------------------------------------------------------------
"""The one error the reduction tools raise: a fault in an input file."""


class ReduceError(Exception):
    """A file could not be reduced.  str() names the file and the fault."""

    def __init__(self, path, msg):
        self.path = str(path)
        self.msg = msg
        super().__init__(f"{self.path}: {msg}")
