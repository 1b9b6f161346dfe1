"""Loop gain by double injection (Middlebrook) and the phase margin read from it

The loop is broken at one point by a series voltage source; the side that drives the
amplifier's input is the forward side, the side that the loop drives is the return side.
Two AC runs give the loop gain with every impedance of the network in place:

    voltage run, source vz in series:     Tv = -v_return / v_forward
    current run, source iz into the
    forward side, vz held at zero:        Ti = -i_return / (iz + i_return)

where i_return flows from the return side through the zero source into the forward side,
and

    T = (Tv Ti - 1) / (Tv + Ti + 2).

With a return side of Thevenin gain -A and impedance Za and a forward side of impedance Zb,
Tv = A + Za/Zb and Ti = (1 + A) Zb/Za, and T = A Zb / (Za + Zb), the loaded loop gain.
"""

import re

import numpy as np

from urbis.conversion import MeasureError


def double_injection(v_forward, v_return, i_return, i_injected):
    """Loop gain from the voltage run's two sides and the current run's two currents."""
    v_forward = np.asarray(v_forward, dtype=complex)
    v_return = np.asarray(v_return, dtype=complex)
    i_return = np.asarray(i_return, dtype=complex)
    i_injected = np.asarray(i_injected, dtype=complex)
    voltage_gain = -v_return / v_forward
    current_gain = -i_return / (i_injected + i_return)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, loop_gain):
    """Least phase margin over the falls of |T| through one, and the first crossover.

    The phase is unwrapped from the lowest frequency and counted from the nearest whole turn
    there, so a negative-feedback loop starts near 0 degrees and PM = 180 + phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if magnitude_db[0] <= 0:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    falls = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through one")
    margins = []
    crossovers = []
    for index in falls:
        fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
        phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossovers.append(frequency[index] * (frequency[index + 1] / frequency[index]) ** fraction)
        margins.append(180 + phase_at)
    return float(min(margins)), float(crossovers[0])


def split_gates(netlist, cell, probe, splits):
    """Copy of subcircuit `cell` named `probe`, with the gates of chosen devices moved to new nets.

    `splits` maps (device kind, gate net, drain net or None) to the new gate net; every new net,
    and each old gate net, becomes a port after the cell's own, in the order given. A gate net
    whose devices are not all moved, or a split that moves no device, is an error.
    """
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise MeasureError(f"the netlist holds no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise MeasureError(f"subcircuit {cell} has no .ends")
    ports = lines[start].split()[2:]
    new_nets = []
    for gate, new in ((key[1], value) for key, value in splits.items()):
        new_nets += [gate, new]
    body = []
    moved = {key: 0 for key in splits}
    for line in lines[start + 1:end]:
        words = line.split()
        if len(words) > 5 and words[0][0].lower() in "xm" and re.search(r"[np]fet", line, re.IGNORECASE):
            drain, gate = words[1].lower(), words[2].lower()
            kind = "nfet" if re.search(r"nfet", line, re.IGNORECASE) else "pfet"
            for key, new in splits.items():
                if key[0] == kind and key[1].lower() == gate and (key[2] is None or key[2].lower() == drain):
                    words[2] = new
                    moved[key] += 1
                    line = " ".join(words)
                    break
            else:
                if any(gate == key[1].lower() for key in splits):
                    raise MeasureError(f"device {words[0]} of {cell} has gate {words[2]} but is not split")
        body.append(line)
    empty = [key for key, count in moved.items() if count == 0]
    if empty:
        raise MeasureError(f"no device of {cell} matches {empty}")
    head = " ".join([".subckt", probe] + ports + new_nets)
    return "\n".join([head] + body + [".ends " + probe]) + "\n", moved
