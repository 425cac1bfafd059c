"""Bench stimulus"""

import numpy as np

UI_PS = 125.0


def edge_full_ps(edge_20_80_ps):
    """0-100 % time of a linear edge whose 20-80 % time is given."""
    return edge_20_80_ps / 0.6


def pwl_levels(times_ps, levels, edge_ps, v_low, v_high, t_end_ps):
    """PWL text for a signal that moves to levels[k] at times_ps[k] with linear edges.

    Each change starts at its time and takes edge_ps (0 to 100 %). A level is 0 or 1,
    or a float between them.
    """
    if len(times_ps) != len(levels) or not len(times_ps):
        raise ValueError("times and levels must be non-empty and of equal length")
    if np.any(np.diff(times_ps) < edge_ps):
        raise ValueError("changes closer than one edge")
    points = []
    value = v_low + (v_high - v_low) * levels[0]
    points.append((0.0, value))
    for time, level in zip(times_ps[1:], levels[1:]):
        target = v_low + (v_high - v_low) * level
        if target == value:
            continue
        points.append((time, value))
        points.append((time + edge_ps, target))
        value = target
    points.append((t_end_ps, value))
    body = " ".join(f"{t:.3f}p {v:.6g}" for t, v in points)
    return "PWL(" + body + ")"


def pwl_bits(bits, t0_ps, ui_ps, edge_ps, v_low, v_high, t_end_ps, idle=0):
    """PWL text for a bit stream, bit k centred on t0 + (k + 0.5) ui, idle level outside."""
    times = [0.0] + [t0_ps + k * ui_ps - edge_ps / 2 for k in range(len(bits))]
    levels = [idle] + list(bits)
    times.append(t0_ps + len(bits) * ui_ps - edge_ps / 2)
    levels.append(idle)
    return pwl_levels(np.array(times), levels, edge_ps, v_low, v_high, t_end_ps)


def clock_pwl(t_first_rise_ps, period_ps, edge_ps, v_low, v_high, t_end_ps, t_start_ps=0.0,
              t_stop_ps=None, rest=0, invert=False):
    """PWL text for a 50 % clock that rises first at t_first_rise_ps.

    Before t_start_ps and after t_stop_ps the clock rests at `rest`. With invert the
    complement is given, resting at the other level.
    """
    times = [0.0]
    levels = [rest]
    t_stop = t_end_ps if t_stop_ps is None else t_stop_ps
    rise = t_first_rise_ps
    while rise < t_stop:
        if rise >= t_start_ps:
            times.append(rise - edge_ps / 2)
            levels.append(1)
            fall = rise + period_ps / 2
            if fall < t_stop:
                times.append(fall - edge_ps / 2)
                levels.append(0)
        rise += period_ps
    if levels[-1] != rest:
        times.append(max(t_stop, times[-1] + edge_ps))
        levels.append(rest)
    if invert:
        levels = [1 - level for level in levels]
    return pwl_levels(np.array(times), levels, edge_ps, v_low, v_high, t_end_ps)


def wrap(line, width=100):
    """Break a long SPICE line into + continuation lines."""
    words = line.split(" ")
    lines, current = [], ""
    for word in words:
        if current and len(current) + len(word) + 1 > width:
            lines.append(current)
            current = "+ " + word
        else:
            current = word if not current else current + " " + word
    lines.append(current)
    return "\n".join(lines)
