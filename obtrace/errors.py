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


class RouteError(ObtraceError):
    """The router could not draw a placement: names the cell, the net and the spot where it can."""

    def __init__(self, cell, message, net=None, spot=None):
        self.net, self.spot = net, spot
        self.hot = [spot[0]] if spot else []  # x of every spot still shared
        self.heat = {spot[0]: 1} if spot else {}  # x -> history the rounds left there
        where = f" at x={spot[0]:.3f} y={spot[1]:.3f}" if spot else ""
        super().__init__(f"{cell}: cannot route: {message}{where}")
