#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sampler_track.py  ladder, gain and aperture from the sampler block run
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import waves

# ----------------------------------------------------------------------------
# Timing of benches/model/sampler_track.sp
# ----------------------------------------------------------------------------

# channel: (low-level read, step, window start, window end, step read,
#           ramp instant, ramp read), in seconds
TIMING = {
    "a": dict(low_read=18.0e-9, step=32.01e-9, window=(31.5e-9, 34.95e-9),
              high_read=43.0e-9, ramp_instant=60.025e-9, ramp_read=68.0e-9),
    "b": dict(low_read=30.5e-9, step=44.51e-9, window=(44.0e-9, 47.45e-9),
              high_read=55.5e-9, ramp_instant=72.525e-9, ramp_read=80.5e-9),
}
LEVEL = 0.4


# ----------------------------------------------------------------------------
# Moments of a step response
# ----------------------------------------------------------------------------

def _integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def step_moments(time, source, node):
    """First and second moments of source - node after a step of source.

    For a ladder 1 / (1 + a1 s + a2 s^2) driven by any settled step of
    height dv whose edge has its centroid at t_edge,
      integral (source - node) dt               = a1 dv
      integral (t - t_edge) (source - node) dt  = (a1^2 - a2) dv
    """
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    node = np.asarray(node, dtype=float)
    if time.size < 10 or source.shape != time.shape or node.shape != time.shape:
        raise ValueError("step window holds too few or mismatched points")
    height = source[-1] - source[0]
    if abs(height) < 1e-3:
        raise ValueError("no step of the source in the window")
    if abs(node[-1] - source[-1]) > 1e-3 * abs(height):
        raise ValueError("the node has not settled by the window's end")
    if abs(node[0] - source[0]) > 1e-3 * abs(height):
        raise ValueError("the node has not settled before the step")

    # centroid of the edge, integral of t du by parts
    edge = (time[-1] * source[-1] - time[0] * source[0] - _integral(time, source)) / height
    error = source - node
    first = _integral(time, error) / height
    second = _integral(time, (time - edge) * error) / height
    return first, first * first - second


def ladder(first_master, first_hold, second_hold):
    """tau_master, tau_cross, tau_slave from the moments of both nodes.

    The master node's first moment is tau_master + tau_cross (its Elmore
    delay), the hold node's is that plus tau_slave, and a2 is
    tau_master * tau_slave.
    """
    tau_slave = first_hold - first_master
    if tau_slave <= 0 or first_master <= 0 or second_hold <= 0:
        raise ValueError(f"moments give no ladder: {first_master:.4g}, "
                         f"{first_hold:.4g}, {second_hold:.4g}")
    tau_master = second_hold / tau_slave
    tau_cross = first_master - tau_master
    if tau_cross <= 0:
        raise ValueError(f"tau_master {tau_master:.4g} exceeds the master "
                         f"node's delay {first_master:.4g}")
    return tau_master, tau_cross, tau_slave


def ramp_lag(tau_master, tau_cross, tau_slave):
    """Lag of the held value behind a ramp when the master opens.

    Master node and hold capacitor lag by their Elmore delays and then
    share through the slave, weighted by C1 : C2 = tau_master : tau_cross.
    """
    lag_master = tau_master + tau_cross
    lag_hold = lag_master + tau_slave
    return (tau_master * lag_master + tau_cross * lag_hold) / (tau_master + tau_cross)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def _column(data, name):
    if name not in data:
        raise ValueError(f"column {name!r} is missing")
    return np.asarray(data[name], dtype=float)


def _at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise ValueError(f"no data at {instant * 1e9:.3f} ns")
    return float(np.interp(instant, time, values))


def crossing(time, values, level, start, stop):
    """First instant in [start, stop] at which values cross level."""
    mask = (time >= start) & (time <= stop)
    t, v = time[mask], values[mask] - level
    index = np.flatnonzero(np.sign(v[:-1]) != np.sign(v[1:]))
    if index.size == 0:
        raise ValueError(f"no crossing of {level:.4g} between "
                         f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    i = index[0]
    return float(t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i]))


def extract(data):
    """Model parameters of the sampling network, SI units."""
    time = _column(data, "time")
    source = _column(data, "v(inp_src)") - _column(data, "v(inn_src)")
    clks = _column(data, "v(clks_src)")
    master = _column(data, "v(xcore.xsampler.mp)") - _column(data, "v(xcore.xsampler.mn)")
    high = float(np.max(clks))
    if high < 0.5:
        raise ValueError("clks_src never rises")

    result = {}
    taus = {}
    for channel, timing in TIMING.items():
        hold = (_column(data, f"v(xcore.xsampler.xslaves.hold_{channel}_p)")
                - _column(data, f"v(xcore.xsampler.xslaves.hold_{channel}_n)"))
        top = (_column(data, f"v(xcore.top_{channel}_p)")
               - _column(data, f"v(xcore.top_{channel}_n)"))

        # gain and offset at the top plates
        low = _at(time, top, timing["low_read"])
        high_top = _at(time, top, timing["high_read"])
        gain = (high_top - low) / (2 * LEVEL)
        if not 0.1 < gain < 1.0:
            raise ValueError(f"channel {channel} gain {gain:.4g} is implausible")
        offset = 0.5 * (high_top + low)

        # ladder from the step
        start, stop = timing["window"]
        mask = (time >= start) & (time <= stop)
        first_master, _ = step_moments(time[mask], source[mask], master[mask])
        first_hold, second_hold = step_moments(time[mask], source[mask], hold[mask])
        tau_master, tau_cross, tau_slave = ladder(first_master, first_hold, second_hold)
        taus[channel] = (tau_master, tau_cross, tau_slave)

        # aperture from the ramp
        level = (_at(time, top, timing["ramp_read"]) - offset) / gain
        instant = timing["ramp_instant"]
        effective = crossing(time, source, level, instant - 2e-9, instant + 2e-9)
        clks_fall = crossing(time, clks, 0.5 * high, instant - 0.2e-9, instant + 0.2e-9)
        aperture = effective + ramp_lag(tau_master, tau_cross, tau_slave) - clks_fall

        result[f"gain_{channel}"] = gain
        result[f"offset_{channel}"] = offset
        result[f"tau_cross_{channel}"] = tau_cross
        result[f"tau_slave_{channel}"] = tau_slave
        result[f"aperture_{channel}"] = aperture

    # one master for both channels
    result["tau_master"] = 0.5 * (taus["a"][0] + taus["b"][0])
    result["aperture"] = 0.5 * (result["aperture_a"] + result["aperture_b"])
    return result


def main(argv):
    if len(argv) != 2:
        raise ValueError("usage: sampler_track.py FILE.dat")
    for name, value in extract(waves.read_wrdata(argv[1])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (OSError, ValueError) as error:
        print(f"sampler_track: {error}", file=sys.stderr)
        sys.exit(1)
