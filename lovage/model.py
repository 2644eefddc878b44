"""Two-port noise model of the amplifier"""

from dataclasses import dataclass

import numpy as np
import skrf
from scipy.constants import k as BOLTZMANN

from lovage import MeasureError
from lovage.rf import T0, Z0

CELSIUS = 273.15


@dataclass
class InputDevice:
    """M1 at its operating point, from the core's Y-parameters"""
    gm: float
    delay: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cds: float
    gamma: float


@dataclass
class Cascode:
    """M2 in common gate, gm including its body effect"""
    gm: float
    delay: float
    gds: float
    cds: float
    gamma: float


@dataclass
class Core:
    """The drawn core: both devices, the shunts of its nets to ground and the divider"""
    device: InputDevice
    cascode: Cascode
    gate_shunt: complex
    source_shunt: complex
    mid_shunt: complex
    tank_shunt: complex
    c1: float
    r2: float
    c2: float
    omega: float


@dataclass
class Passives:
    """Board parts, the drain coil, and the macro's pads, routes and resistors beyond the core's own wiring"""
    r_cblk: float
    cblk: float
    lg: float
    r_lg: float
    ls: float
    r_ls: float
    rg: float
    c_pad_in: float
    c_pad_source: float
    ld: float
    r_ld: float
    r_par: float
    c_pad_out: float
    r_out: float
    c_tank: float = 0.0


def shunt_at(core_value, omega_measured, omega):
    """A shunt measured at one frequency, as a conductance and a capacitance."""
    return core_value.real + 1j * omega * core_value.imag / omega_measured


# Noisy two-ports

def two_port(frequency, abcd, noise):
    """skrf network from its ABCD matrix and the ABCD form of its noise correlation matrix."""
    network = skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z0), z0=Z0)
    network.noise = noise
    network.noise_freq = frequency
    return network


def element(frequency, value, kelvin, row):
    """Series impedance (row 0) or shunt admittance (row 1), its real part thermal at kelvin."""
    count = len(frequency.f)
    abcd = np.zeros((count, 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, row, 1 - row] = value
    noise = np.zeros((count, 2, 2), dtype=complex)
    noise[:, row, row] = 4 * BOLTZMANN * kelvin * np.real(value)
    return two_port(frequency, abcd, noise)


def series(frequency, impedance, kelvin):
    return element(frequency, impedance, kelvin, 0)


def shunt(frequency, admittance, kelvin):
    return element(frequency, admittance, kelvin, 1)


def from_y(frequency, y, noise_y):
    """Two-port from its Y matrix and the correlation matrix of its noise currents."""
    network = skrf.Network(frequency=frequency, s=skrf.network.y2s(y, Z0), z0=Z0)
    abcd = network.a

    # move the noise currents of both ports to the input
    transform = np.zeros_like(abcd)
    transform[:, 0, 1] = abcd[:, 0, 1]
    transform[:, 1, 0] = 1
    transform[:, 1, 1] = abcd[:, 1, 1]
    network.noise = transform @ noise_y @ np.conj(transform.transpose(0, 2, 1))
    network.noise_freq = frequency
    return network


# Devices

def input_device_y(omega, device):
    """Three-port Y of M1 over gate, source and drain, with the body on ground."""
    gm = device.gm * np.exp(-1j * omega * device.delay)
    jcgs, jcgd, jcds = 1j * omega * device.cgs, 1j * omega * device.cgd, 1j * omega * device.cds
    y = np.empty((len(omega), 3, 3), dtype=complex)
    y[:, 0] = np.stack([jcgs + jcgd, -jcgs, -jcgd], axis=-1)
    y[:, 1] = np.stack([-gm - jcgs, gm + device.gmb + device.gds + jcgs + jcds, -device.gds - jcds], axis=-1)
    y[:, 2] = np.stack([gm - jcgd, -gm - device.gmb - device.gds - jcds, device.gds + jcgd + jcds], axis=-1)
    return y


def degenerated(frequency, device, source_admittance, source_noise, kelvin):
    """M1 with its source returned to ground through the degeneration, as a gate-to-drain two-port."""
    omega = 2 * np.pi * frequency.f
    y = input_device_y(omega, device)

    # channel noise between drain and source, and the degeneration's own noise current
    channel = 4 * BOLTZMANN * kelvin * device.gamma * device.gm
    noise = np.zeros((len(omega), 4, 4), dtype=complex)
    noise[:, 1, 1] = noise[:, 2, 2] = channel
    noise[:, 1, 2] = noise[:, 2, 1] = -channel
    noise[:, 3, 3] = source_noise

    # eliminate the source node
    keep = [0, 2]
    denominator = y[:, 1, 1] + source_admittance
    to_source = y[:, keep, 1] / denominator[:, None]
    reduced = y[:, keep][:, :, keep] - to_source[:, :, None] * y[:, 1, keep][:, None, :]
    transform = np.zeros((len(omega), 2, 4), dtype=complex)
    transform[:, 0, 0] = transform[:, 1, 2] = 1
    transform[:, :, 1] = transform[:, :, 3] = -to_source
    noise_y = transform @ noise @ np.conj(transform.transpose(0, 2, 1))
    return from_y(frequency, reduced, noise_y)


def cascode(frequency, core, kelvin):
    """M2 in common gate from mid to tank, with the core's shunts at both nodes."""
    omega = 2 * np.pi * frequency.f
    stage = core.cascode
    gm = stage.gm * np.exp(-1j * omega * stage.delay)
    coupling = stage.gds + 1j * omega * stage.cds
    mid = shunt_at(core.mid_shunt, core.omega, omega)
    tank = shunt_at(core.tank_shunt, core.omega, omega)
    y = np.empty((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = gm + coupling + mid
    y[:, 0, 1] = -coupling
    y[:, 1, 0] = -gm - coupling
    y[:, 1, 1] = coupling + tank

    # channel noise between tank and mid
    channel = 4 * BOLTZMANN * kelvin * stage.gamma * stage.gm
    noise = np.empty((len(omega), 2, 2), dtype=complex)
    noise[:, 0, 0] = noise[:, 1, 1] = channel
    noise[:, 0, 1] = noise[:, 1, 0] = -channel
    return from_y(frequency, y, noise)


# Amplifier

def amplifier(frequency, core, passives, kelvin):
    """Whole amplifier from the 50 ohm source to the 50 ohm load, as one noisy two-port."""
    omega = 2 * np.pi * frequency.f
    jw = 1j * omega

    # board input network
    chain = [
        series(frequency, passives.r_cblk + 1 / (jw * passives.cblk), kelvin),
        series(frequency, passives.r_lg + jw * passives.lg, kelvin),
        shunt(frequency, jw * passives.c_pad_in, kelvin),
        series(frequency, passives.rg + 0 * omega, kelvin),
        shunt(frequency, shunt_at(core.gate_shunt, core.omega, omega), kelvin),
    ]

    # input device with Ls, the rfsrc pad and the core's own source shunt
    coil = 1 / (passives.r_ls + jw * passives.ls)
    source = coil + jw * passives.c_pad_source + shunt_at(core.source_shunt, core.omega, omega)
    source_noise = 4 * BOLTZMANN * kelvin * np.real(coil)
    chain.append(degenerated(frequency, core.device, source, source_noise, kelvin))

    # cascode, tank and divider
    chain += [
        cascode(frequency, core, kelvin),
        shunt(frequency, 1 / (passives.r_ld + jw * passives.ld) + 1 / passives.r_par + jw * passives.c_tank, kelvin),
        series(frequency, 1 / (jw * core.c1), kelvin),
        shunt(frequency, 1 / (core.r2 + 1 / (jw * core.c2)), kelvin),
        shunt(frequency, jw * passives.c_pad_out, kelvin),
        series(frequency, passives.r_out + 0 * omega, kelvin),
    ]
    return skrf.network.cascade_list(chain)


def noise_figure_db(network):
    """NF into a 50 ohm source at 290 K."""
    factor = np.real(network.nf(Z0 + 0j))
    if not np.all(np.isfinite(factor)) or np.any(factor < 1):
        raise MeasureError("model noise factor is not finite or below 1")
    return 10 * np.log10(factor)


# Core parameters from its Y-parameters

def core_from_y(omega, y, mid_noise, tank_noise, kelvin):
    """Core parameters from the short-circuit Y over gate, src, mid, tank and out at one frequency.

    mid_noise and tank_noise are the short-circuit noise current densities (A^2/Hz) of the mid and tank ports.
    """
    gate, source, mid, tank, out = range(5)
    rows = y.sum(axis=1)

    # input device
    cgs = -y[gate, source].imag / omega
    cgd = -y[gate, mid].imag / omega
    gm = y[mid, gate] + 1j * omega * cgd
    gds = -y[source, mid].real
    cds = -y[source, mid].imag / omega
    gmb = -(y[mid, source] + gm).real - gds

    # cascode
    gds2 = -y[mid, tank].real
    cds2 = -y[mid, tank].imag / omega
    gm2 = -y[tank, mid] - gds2 - 1j * omega * cds2

    # channel noise, M2's flows through both the mid and the tank ports
    four_kt = 4 * BOLTZMANN * kelvin
    gamma = (mid_noise - tank_noise) / (four_kt * abs(gm))
    gamma2 = tank_noise / (four_kt * abs(gm2))
    if not (gamma > 0 and gamma2 > 0):
        raise MeasureError(f"channel noise factors {gamma:.4g} and {gamma2:.4g} are not positive")

    # divider: C1 from tank to out, R2 and C2 from out to ground
    c1 = -y[tank, out].imag / omega
    branch = 1 / rows[out]
    return Core(
        device=InputDevice(gm=abs(gm), delay=-np.angle(gm) / omega, gmb=gmb, gds=gds, cgs=cgs, cgd=cgd, cds=cds, gamma=gamma),
        cascode=Cascode(gm=abs(gm2), delay=-np.angle(gm2) / omega, gds=gds2, cds=cds2, gamma=gamma2),
        gate_shunt=rows[gate],
        source_shunt=rows[source] - gmb,
        mid_shunt=rows[mid] + gmb - gm2,
        tank_shunt=rows[tank] + gm2,
        c1=c1,
        r2=branch.real,
        c2=-1 / (omega * branch.imag),
        omega=omega,
    )


# IIP3 from a single-tone sweep

def fit_cubic(emf, fundamental):
    """Least-squares c1 and c3 of fundamental = c1 E + c3 |E|^2 E, from complex phasors."""
    emf = np.asarray(emf, dtype=complex)
    fundamental = np.asarray(fundamental, dtype=complex)
    if emf.size < 3 or emf.size != fundamental.size:
        raise MeasureError(f"a cubic fit needs three or more levels, got {emf.size} inputs and {fundamental.size} outputs")
    basis = np.stack([emf, np.abs(emf)**2 * emf], axis=1)
    (c1, c3), *_ = np.linalg.lstsq(basis, fundamental, rcond=None)
    return c1, c3


def iip3_dbm(c1, c3, source_resistance=Z0):
    """Input intercept in available dBm from a fit to the fundamental.

    The fundamental of a1 x + a3 x^3 at amplitude A is a1 A + (3/4) a3 A^3, so the fit's c3 is (3/4) a3, and the
    intercept amplitude sqrt((4/3) |a1/a3|) is sqrt(|c1/c3|).
    """
    if c3 == 0:
        raise MeasureError("cubic term is exactly zero, so there is no intercept")
    amplitude = np.sqrt(abs(c1) / abs(c3))
    return 10 * np.log10(amplitude**2 / (8 * source_resistance) / 1e-3)
