#!/usr/bin/env python3
"""Release time and npn13G2 stress of the Misard bench with VDIG absent."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, node_voltage, npn_terminals, parameters, read_raw, require, stress  # noqa: E402

# groups woken before each loss of VDIG, never div with the bias
DROPS = (("drop_a", ("div", "out")), ("drop_b", ("bias", "out")))
RAMPS = ("no_vdig_fast.raw", "no_vdig_slow.raw")


# find where a falling signal crosses a level
def falling_crossing(time, signal, level, after):
    """First time after `after` at which the signal falls through the level, interpolated; None if it never does."""
    for index in range(max(1, int(np.searchsorted(time, after))), len(time)):
        before, now = signal[index - 1], signal[index]
        if before >= level > now:
            fraction = (before - level) / (before - now)
            crossing = float(time[index - 1] + fraction * (time[index] - time[index - 1]))
            if crossing >= after:
                return crossing
    return None


def group_off_time(time, switch_on, switch_off, supply, start, stop):
    """Time from which the group's on switch stays below 10% of VCC and its off switch above 90%.

    Returns stop if the group is still on at stop.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.4e} s and {stop:.4e} s")
    span_time = time[inside]
    span_on, span_off, span_supply = switch_on[inside], switch_off[inside], supply[inside]
    off = (span_on < 0.1 * span_supply) & (span_off > 0.9 * span_supply)
    if not off[-1]:
        return stop
    still_on = np.where(~off)[0]
    if len(still_on) == 0:
        return start
    last = still_on[-1]
    # interpolate the later of the two crossings between the last on point and the next
    times = []
    for signal, level, sign in ((span_on, 0.1, 1), (span_off, 0.9, -1)):
        before = sign * (signal[last] - level * span_supply[last])
        after = sign * (signal[last + 1] - level * span_supply[last + 1])
        if before > 0 >= after:
            fraction = before / (before - after)
            times.append(span_time[last] + fraction * (span_time[last + 1] - span_time[last]))
    return float(max(times)) if times else float(span_time[last + 1])


def release_time(vectors, path, drop, fall, hold, groups):
    """Time from VDIG falling through half its level until every listed group is off, and the slowest group.

    A group that is not on just before the drop fails, because its release would prove nothing.
    """
    time = vectors["time"]
    supply = node_voltage(vectors, "vcc", path)
    digital = node_voltage(vectors, "vdig", path)
    before = (time <= drop) & (time > drop - fall)
    if not before.any():
        raise MeasureError(f"{path}: no point in the {fall * 1e9:.1f} ns before VDIG falls at {drop * 1e9:.1f} ns")
    level = float(digital[before][-1])
    if level <= 0.5:
        raise MeasureError(f"{path}: VDIG is {level:.3f} V before it falls at {drop * 1e9:.1f} ns")
    start = falling_crossing(time, digital, level / 2, drop)
    if start is None or start > drop + fall:
        raise MeasureError(f"{path}: VDIG does not fall within {fall * 1e9:.1f} ns of {drop * 1e9:.1f} ns")
    stop = drop + fall + hold
    if time[-1] < stop:
        raise MeasureError(f"{path}: the run ends {1e9 * (stop - time[-1]):.3f} ns before the release window does")
    worst = (-1.0, None)
    for group in groups:
        switch_on = node_voltage(vectors, f"xdut.{group}_on", path)
        switch_off = node_voltage(vectors, f"xdut.{group}_off", path)
        index = np.where(before)[0][-1]
        if switch_on[index] < 0.9 * supply[index] or switch_off[index] > 0.1 * supply[index]:
            raise MeasureError(f"{path}: group {group} is not on when VDIG falls at {drop * 1e9:.1f} ns")
        off = group_off_time(time, switch_on, switch_off, supply, start, stop)
        worst = max(worst, (off - start, group))
    return worst


def ramp_stress(folder, listing):
    """Largest Vcb and Vce of any npn13G2 of the macro over both VCC ramps, with the device and the ramp."""
    devices = npn_terminals(listing, "xdut")
    worst_vce, worst_vcb = (-np.inf, None, None), (-np.inf, None, None)
    for name in RAMPS:
        path = os.path.join(folder, name)
        vectors = read_raw(path)
        if "time" not in vectors or len(vectors["time"]) < 2:
            raise MeasureError(f"{path}: no transient")
        mask = np.ones(len(vectors["time"]), dtype=bool)
        (vce, vce_device), (vcb, vcb_device) = stress(vectors, devices, mask, path)
        worst_vce = max(worst_vce, (vce, vce_device, name))
        worst_vcb = max(worst_vcb, (vcb, vcb_device, name))
    return worst_vcb, worst_vce, len(devices)


def no_vdig_figures(folder):
    settings_path = os.path.join(folder, "no_vdig_settings.txt")
    settings = parameters(settings_path)
    require(settings, ["drop_a", "drop_b", "fall", "hold"], settings_path)

    # read the releases
    release_path = os.path.join(folder, "no_vdig_release.raw")
    vectors = read_raw(release_path)
    slowest = (-1.0, None)
    for drop, groups in DROPS:
        seconds, group = release_time(vectors, release_path, settings[drop], settings["fall"], settings["hold"], groups)
        print(f"note: VDIG lost at {settings[drop] * 1e9:.1f} ns with {' and '.join(groups)} on, "
              f"{group} off last after {seconds * 1e9:.3f} ns")
        slowest = max(slowest, (seconds, group))

    # read the ramps
    (vcb, vcb_device, vcb_ramp), (vce, vce_device, vce_ramp), count = ramp_stress(
        folder, os.path.join(folder, "no_vdig_listing.txt"))
    print(f"note: {count} npn13G2 in the macro; worst Vcb {vcb_device} in {vcb_ramp}, "
          f"worst Vce {vce:.4f} V ({vce_device} in {vce_ramp}), no row")
    print(f"release_ns = {slowest[0] * 1e9:.3f}")
    print(f"vcb_max_v = {vcb:.4f}")


def main(arguments):
    if arguments:
        print("usage: no_vdig.py  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no_vdig.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        no_vdig_figures(folder)
    except MeasureError as error:
        print(f"no_vdig.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
