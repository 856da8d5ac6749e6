"""Waveforms that ngspice writes with wrdata, and the excursion of one from a rail: what the margin
tests (char/margins.py, char/glitch.py) read their verdicts from."""

from pathlib import Path

from obtrace.errors import ObtraceError


def excursion(times, volts, rail, vdd, t_from=None, t_to=None):
    """Largest |v - rail| over [t_from, t_to] as a fraction of vdd (samples of one waveform)."""
    worst = 0.0
    seen = 0
    for t, v in zip(times, volts):
        if (t_from is None or t >= t_from) and (t_to is None or t <= t_to):
            worst = max(worst, abs(v - rail))
            seen += 1
    if not seen:
        raise ObtraceError("excursion: no sample in the window")
    return worst / vdd


def read_table(path):
    """Columns of a wrdata file (set wr_singlescale, wr_vecnames): [scale, vec1, vec2, ...]."""
    rows = Path(path).read_text().splitlines()[1:]
    cols = [list(c) for c in zip(*([float(x) for x in r.split()] for r in rows if r.strip()))]
    if not cols:
        raise ObtraceError(f"{path.name}: no samples")
    return cols


def read_wave(path):
    cols = read_table(path)
    return cols[0], cols[1]
