"""Auto-zero loop phase margin"""

import os

import numpy as np

from measure import wave

NODES = ("x", "d1", "y", "d2")
GATES = (0, 2)
DRAINS = (1, 3)


def loop_matrix(impedance):
    """Loop matrix of the preamplifier broken at both gates.

    impedance[..., i, j] is the voltage at node i for a unit current injected
    at node j, nodes ordered x, d1, y, d2. The admittance's non-reciprocal part
    from gates to drains is the amplifier; the rest is the passive network
    (switches, caps, loads) that returns the drain currents to the gates.
    """
    admittance = np.linalg.inv(impedance)
    gates, drains = list(GATES), list(DRAINS)
    forward = admittance[..., drains, :][..., :, gates]
    reverse = admittance[..., gates, :][..., :, drains]
    active = forward - np.swapaxes(reverse, -1, -2)
    passive = admittance.copy()
    for row, drain in enumerate(drains):
        for column, gate in enumerate(gates):
            passive[..., drain, gate] -= active[..., row, column]
    returned = np.linalg.inv(passive)[..., gates, :][..., :, drains]
    return returned @ active


def loci(matrices):
    """Eigenvalues of the loop matrix, each kept on its own locus from one frequency to the next."""
    values = np.linalg.eigvals(matrices)
    values = values[0:1].copy() if values.ndim == 1 else values.copy()
    order = np.argsort(-np.abs(values[0]))
    values[0] = values[0][order]
    for index in range(1, len(values)):
        previous, now = values[index - 1], values[index]
        straight = abs(now[0] - previous[0]) + abs(now[1] - previous[1])
        swapped = abs(now[1] - previous[0]) + abs(now[0] - previous[1])
        if swapped < straight:
            values[index] = now[::-1]
    return values


def phase_margin(frequency, gain):
    """Phase margin at the first unity crossing of a loop gain that is positive at DC.

    A loop whose gain never exceeds unity has no crossing, and its margin is
    taken as 180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise wave.MeasureError("frequency not rising")
    if not np.all(np.isfinite(gain)):
        raise wave.MeasureError("loop gain not finite")
    if gain[0].real <= 0:
        raise wave.MeasureError("loop gain not positive at the lowest frequency: positive feedback")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        return 180.0, None
    for index in range(1, len(frequency)):
        if magnitude[index] <= 1 < magnitude[index - 1]:
            low, high = np.log(magnitude[index - 1]), np.log(magnitude[index])
            fraction = low / (low - high)
            unity = np.exp(np.log(frequency[index - 1]) + fraction * np.log(frequency[index] / frequency[index - 1]))
            angle = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
            return 180.0 + angle, unity
    raise wave.MeasureError("loop gain stays above unity over the whole sweep")


def impedance_tables(directory):
    """Read the four injections into a frequency and a 4 x 4 impedance matrix per point."""
    names = [f"{node}_{part}" for node in NODES for part in ("re", "im")]
    frequency = None
    columns = []
    for node in NODES:
        table = wave.load(os.path.join(directory, f"az_inject_{node}.txt"), names)
        if frequency is None:
            frequency = table["time"]
        elif not np.array_equal(table["time"], frequency):
            raise wave.MeasureError(f"injection at {node}: frequencies differ")
        columns.append([table[f"{probe}_re"] + 1j * table[f"{probe}_im"] for probe in NODES])
    impedance = np.array(columns)
    return frequency, np.transpose(impedance, (2, 1, 0))


def measure():
    frequency, impedance = impedance_tables(wave.run_dir())
    values = loci(loop_matrix(impedance))
    for index, name in enumerate(("first", "second")):
        gain = values[:, index]
        margin, unity = phase_margin(frequency, gain)
        crossing = "no unity crossing" if unity is None else f"unity at {unity / 1e6:.3g} MHz"
        print(f"{name} locus: dc gain {abs(gain[0]):.3g}, {crossing}, margin {margin:.1f} deg")
        wave.emit("loop_gain", abs(gain[0]))
        wave.emit("phase_margin_deg", margin)


if __name__ == "__main__":
    wave.main(measure)
