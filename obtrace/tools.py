"""External tools: found on PATH or stopped with a ToolMissing naming the tool."""

import os
import shutil
import subprocess

from .errors import ObtraceError, ToolMissing


def which(tool: str) -> str:
    # OBTRACE_<TOOL> overrides PATH, so a test can point a tool at a missing file
    path = os.environ.get(f"OBTRACE_{tool.upper()}", tool)
    found = shutil.which(path)
    if not found:
        raise ToolMissing(tool)
    return found


def run(argv, cwd=None, env=None, log=None, check=True):
    """Run a tool with its first argument resolved by which(); return CompletedProcess."""
    argv = [which(argv[0])] + [str(a) for a in argv[1:]]
    full_env = dict(os.environ, OMP_NUM_THREADS="1")
    if env:
        full_env.update(env)
    proc = subprocess.run(argv, cwd=cwd, env=full_env, capture_output=True, text=True)
    if log:
        with open(log, "w") as fh:
            fh.write(proc.stdout)
            fh.write(proc.stderr)
    if check and proc.returncode != 0:
        raise ObtraceError(f"{os.path.basename(argv[0])} exited {proc.returncode}"
                           + (f" (log: {log})" if log else f": {proc.stderr[-400:]}"))
    return proc
