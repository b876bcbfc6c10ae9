"""The base of reflop's own errors, which the command line reports without a traceback."""


class ReflopError(Exception):
    pass
