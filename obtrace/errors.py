"""Errors a maintainer sees: each names the file and line, or the tool, that stopped the run."""


class ObtraceError(Exception):
    """Base class; the command line prints str(err) and exits with status 2."""

    exit_code = 2


class InputError(ObtraceError):
    """Bad input: names the file and, where known, the line."""

    def __init__(self, path, line, message):
        self.path, self.line, self.message = str(path), line, message
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


class ToolMissing(ObtraceError):
    def __init__(self, tool, hint=""):
        self.tool = tool
        super().__init__(f"tool not found: {tool}" + (f" ({hint})" if hint else ""))


class NoKit(ObtraceError):
    """PDK_ROOT unset, or a kit other than sky130A: every kit-dependent step reports 'nokit'."""

    exit_code = 3

    def __init__(self, why):
        super().__init__(f"nokit: {why}")
