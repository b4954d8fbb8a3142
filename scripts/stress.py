# ----------------------------------------------------------------------------
# stress.py    largest terminal voltage difference of devices
# ----------------------------------------------------------------------------

import numbers

import numpy as np

PAIRS = (("gd", 1, 0), ("gs", 1, 2), ("ds", 0, 2))


def _node(waves, device, node):
    # A real number stands for a fixed node such as ground, which wrdata
    # does not write.
    if isinstance(node, numbers.Real) and not isinstance(node, bool):
        return np.asarray(float(node))
    if node not in waves:
        raise ValueError(f"device {device}: no waveform {node!r}")
    values = np.asarray(waves[node], dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"device {device}: waveform {node!r} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"device {device}: waveform {node!r} is not finite")
    return values


def max_stress(waves, devices):
    """Largest |Vgd|, |Vgs| or |Vds| as (volts, device, pair)."""
    devices = list(devices)
    if not devices:
        raise ValueError("no devices given")

    worst = None
    for device in devices:
        if len(device) != 4:
            raise ValueError(f"device {device!r} is not (name, drain, gate, "
                             "source)")
        name = device[0]
        terminals = [_node(waves, name, node) for node in device[1:]]
        lengths = {terminal.size for terminal in terminals if terminal.ndim}
        if len(lengths) > 1:
            raise ValueError(f"device {name}: waveforms differ in length")
        for pair, first, second in PAIRS:
            value = float(np.max(np.abs(terminals[first] - terminals[second])))
            if worst is None or value > worst[0]:
                worst = (value, str(name), pair)
    return worst
