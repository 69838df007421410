# ==========================================================================
# errors.py  base of the project's own input and run errors
# ==========================================================================


class AldricError(Exception):
    """Refused input or a failed run, reported as a message with exit status 2."""


class UsageError(AldricError):
    pass


class OutputError(AldricError):
    pass
