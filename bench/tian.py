#!/usr/bin/env python3
"""Loop gain and phase margin from the two AC runs of a Tian probe.

The probe is a voltage source Vi from the load side b to the driver side a
(V(b) = V(a) + vi) and a current source ii into b. Run 1 has vi = 1, ii = 0
and gives v(a); run 2 has vi = 0, ii = 1 and gives i(Vi), the current from b
into the driver side. Middlebrook's double injection then gives
Tv = -v_a/(v_a + 1), Ti = i_a/(1 - i_a), T = (Tv*Ti - 1)/(Tv + Ti + 2).
"""

import cmath
import math
import sys


def read(path):
    """Rows of (frequency, v_a, i_a) from wrdata columns: f re(va) im(va) re(ia) im(ia)."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or not words[0][0].isdigit() and words[0][0] not in "+-.":
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SystemExit(f"{path}:{number}: not a row of numbers: {line.strip()!r}")
            if len(values) != 5:
                raise SystemExit(f"{path}:{number}: expected 5 columns, found {len(values)}")
            rows.append((values[0], complex(values[1], values[2]), complex(values[3], values[4])))
    if len(rows) < 2:
        raise SystemExit(f"{path}: fewer than two frequency points")
    return rows


def loop_gain(voltage, current):
    tv = -voltage / (voltage + 1)
    ti = current / (1 - current)
    return (tv * ti - 1) / (tv + ti + 2)


def margin(rows):
    """(unity-gain frequency in Hz, phase margin in degrees) at the first fall of |T| through 1."""
    gains = [(frequency, loop_gain(voltage, current)) for frequency, voltage, current in rows]
    if abs(gains[0][1]) <= 1:
        raise SystemExit("the loop gain is below 1 at the lowest frequency")
    phase, previous = [], None
    for _, gain in gains:
        angle = math.degrees(cmath.phase(gain))
        if previous is not None:
            angle -= 360 * round((angle - previous) / 360)
        phase.append(angle)
        previous = angle
    for index in range(1, len(gains)):
        low, high = abs(gains[index - 1][1]), abs(gains[index][1])
        if low > 1 >= high:
            share = math.log(low) / (math.log(low) - math.log(high))
            f0, f1 = gains[index - 1][0], gains[index][0]
            frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            return frequency, 180 + angle
    raise SystemExit("the loop gain never falls through 1")


def main(paths):
    if not paths:
        raise SystemExit("usage: tian.py FILE...")
    for path in paths:
        frequency, degrees = margin(read(path))
        print(f"pm_deg = {degrees:.3f}")
        print(f"ugf_khz = {frequency / 1e3:.4g}")


if __name__ == "__main__":
    main(sys.argv[1:])
