"""Noise figure and S-parameter measurements"""

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from lovage import MeasureError
from lovage import rawfile

T0 = 290.0
Z0 = 50.0


def noise_figure_db(inoise, source_resistance=Z0):
    """NF from the input-referred noise density, referred to the source EMF."""
    inoise = np.abs(np.asarray(inoise))
    return 10 * np.log10(inoise**2 / (4 * BOLTZMANN * T0 * source_resistance))


def dbm(volts, resistance=Z0):
    """Power in dBm of a sinusoid of amplitude volts across a resistance."""
    return 10 * np.log10(np.abs(volts) ** 2 / (2 * resistance) / 1e-3)


def transducer_gain_db(emf, output):
    """Gain into the load from a 50 ohm source, from the amplitudes of its emf and the load voltage."""
    return 20 * np.log10(2 * np.abs(output) / np.abs(emf))


def available_dbm(emf):
    """Available power in dBm of a 50 ohm source whose emf has this amplitude."""
    return dbm(np.abs(emf) / 2)


def read_noise(path, source_resistance=Z0):
    """Frequency and NF in dB from a .noise rawfile."""
    plot = rawfile.read_plot(path, ["frequency", "inoise_spectrum"])
    frequency = np.real(plot.vector("frequency"))
    return frequency, noise_figure_db(plot.vector("inoise_spectrum"), source_resistance)


def read_network(path):
    """Two-port skrf.Network from an .sp rawfile, port 1 the input."""
    names = ["frequency", "S_1_1", "S_1_2", "S_2_1", "S_2_2"]
    plot = rawfile.read_plot(path, names)
    frequency = np.real(plot.vector("frequency"))
    order = np.argsort(frequency, kind="stable")

    # assemble s[f, row, column]
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = plot.vector("S_1_1")
    s[:, 0, 1] = plot.vector("S_1_2")
    s[:, 1, 0] = plot.vector("S_2_1")
    s[:, 1, 1] = plot.vector("S_2_2")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency[order], unit="hz"), s=s[order], z0=Z0)


def s_db(network, row, column):
    """|S(row, column)| in dB, ports numbered from 1."""
    magnitude = np.abs(network.s[:, row - 1, column - 1])
    if np.any(magnitude == 0):
        raise MeasureError(f"S_{row}_{column} is exactly zero, so it has no dB value")
    return 20 * np.log10(magnitude)


def rollett_k(network):
    # skrf's stability is the Rollett K, and it gives inf when S12 S21 is zero
    k = network.stability
    if not np.all(np.isfinite(k)):
        raise MeasureError("Rollett K is infinite because S12 or S21 is zero")
    return k


def delta(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
