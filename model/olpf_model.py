import math
import os

import numpy as np

BOLTZMANN = 1.380649e-23
NODES = ("vin", "n1", "vc", "vout")


class ResultError(Exception):
    pass


# RESULT FILES
def read_table(path, columns):
    """ngspice wrdata table (wr_singlescale, wr_vecnames) as a dict of named arrays."""
    if not os.path.exists(path):
        raise ResultError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ResultError(f"{path} holds no data")
    names = lines[0]
    for name in columns:
        if name not in names:
            raise ResultError(f"{path} has no column {name}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ResultError(f"{path} line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ResultError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ResultError(f"{path} holds a value that is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def complex_column(table, name):
    return table["re_" + name] + 1j * table["im_" + name]


# PLAN EQUATIONS
def ideal_corner(r, r1eff, gm, cu, code):
    """f0 and Q of the ideal filter, k = code + 1 units in each bank."""
    k = code + 1
    f0 = 1 / (2 * math.pi * k * cu * math.sqrt(r1eff / gm))
    q = math.sqrt(r1eff / gm) / r
    return f0, q


def closed_form_response(freqs, r, r1eff, gm, cl, cs, alpha_zp=1.0, alpha_zn=1.0, tau=0.0, rz_cu=0.0):
    """VOUT/VIN of the series R, the active inductor and C_S.

    L = C_L R1eff / (alpha_zp gm). The loop delay tau and the R_z zero of the C_L bank scale the
    inductor admittance by (1 + s R_z Cu) / (1 + s tau), and the Z- error puts R1eff / (1 - alpha_zn)
    across the inductor.
    """
    s = 2j * math.pi * np.asarray(freqs, dtype=float)
    inductance = cl * r1eff / (alpha_zp * gm)
    admittance = (1 + s * rz_cu) / (s * inductance * (1 + s * tau)) + (1 - alpha_zn) / r1eff
    load = s * cs
    return 1 / (1 + load * (r + 1 / admittance))


def corner_frequency(freqs, response, reference_hz=100.0):
    """First fall of |H| through 3 dB below its value at reference_hz, as the response bench reads it."""
    freqs = np.asarray(freqs, dtype=float)
    gain_db = 20 * np.log10(np.abs(response))
    log_freqs = np.log10(freqs)
    level = np.interp(math.log10(reference_hz), log_freqs, gain_db) - 3
    start = np.searchsorted(freqs, reference_hz)
    for index in range(max(start, 1), len(freqs)):
        if gain_db[index - 1] >= level > gain_db[index]:
            share = (gain_db[index - 1] - level) / (gain_db[index - 1] - gain_db[index])
            return 10 ** (log_freqs[index - 1] + share * (log_freqs[index] - log_freqs[index - 1]))
    raise ResultError("the response never falls 3 dB below its low-frequency gain")


# NODAL NETWORK
class Network:
    """Small-signal network of VIN, N1, VC and VOUT at a set of frequencies.

    Each block is a set of port admittances, current into the block per volt on a node with the
    other nodes held, so blocks add by stamping. The source drives VIN through its own resistance.
    """

    def __init__(self, freqs, source_ohm=1e3):
        self.freqs = np.asarray(freqs, dtype=float)
        size = len(NODES)
        self.matrix = np.zeros((len(self.freqs), size, size), dtype=complex)
        self.add_admittance("vin", "vin", 1 / source_ohm)
        self.source_ohm = source_ohm

    def add_admittance(self, row, column, value):
        self.matrix[:, NODES.index(row), NODES.index(column)] += value

    def add_block(self, block):
        """block maps (row node, column node) to an array over frequency."""
        for (row, column), value in block.items():
            self.add_admittance(row, column, value)

    def add_capacitor(self, first, second, farad):
        s = 2j * math.pi * self.freqs
        if second is None:
            self.add_admittance(first, first, s * farad)
            return
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            self.add_admittance(row, column, sign * s * farad)

    def impedance(self):
        return np.linalg.inv(self.matrix)

    def response(self, node="vout"):
        """Voltage at node per volt of the source."""
        return self.impedance()[:, NODES.index(node), NODES.index("vin")] / self.source_ohm

    def noise_density(self, sources, node="vout"):
        """Noise voltage density at node. Each source is (injection vectors, density squared):
        a current vector over the nodes per unit source, and its one-sided spectral density."""
        transfer = self.impedance()[:, NODES.index(node), :]
        total = np.zeros(len(self.freqs))
        for vector, density in sources:
            total += np.abs(np.einsum("fn,fn->f", transfer, vector)) ** 2 * density
        return np.sqrt(total)


def thermal_sources(block, temperature_k):
    """Noise of a passive block from its admittance (Twiss): 4 k T Re(Y), one source per eigenvector."""
    nodes = sorted({row for row, _ in block} | {column for _, column in block}, key=NODES.index)
    count = len(block[next(iter(block))])
    sources = []
    hermitian = np.zeros((count, len(nodes), len(nodes)), dtype=complex)
    for (row, column), value in block.items():
        hermitian[:, nodes.index(row), nodes.index(column)] += value / 2
        hermitian[:, nodes.index(column), nodes.index(row)] += np.conj(value) / 2
    values, vectors = np.linalg.eigh(hermitian)
    for index in range(len(nodes)):
        vector = np.zeros((count, len(NODES)), dtype=complex)
        for position, node in enumerate(nodes):
            vector[:, NODES.index(node)] = vectors[:, position, index]
        sources.append((vector, 4 * BOLTZMANN * temperature_k * np.clip(values[:, index], 0, None)))
    return sources


def integrated_noise(freqs, density, low_hz, high_hz):
    """RMS of a density over a band, trapezoidal in the power."""
    freqs = np.asarray(freqs, dtype=float)
    band = (freqs >= low_hz) & (freqs <= high_hz)
    power = np.asarray(density)[band] ** 2
    chosen = freqs[band]
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(chosen))))


# OFFSET
def offset_sigma(r, r1eff, vxy_sigma, izp_sigma, outp_sigma=0.0, outn_sigma=0.0, izn_sigma=0.0):
    """Sigma of V(N1) - V(VOUT) and of VOUT - VIN from independent DC error terms.

    At DC the integrator forces the Z+ current to zero, so the inductor holds -V_XY - R1eff I_os+.
    The OTA output errors and the Z- imbalance reach N1 and flow through R.
    """
    inductor = math.hypot(vxy_sigma, r1eff * izp_sigma)
    through_r = r * math.sqrt(outp_sigma ** 2 + outn_sigma ** 2 + izn_sigma ** 2)
    return inductor, math.hypot(inductor, through_r)


# TRIM
def corners_with_delay(delay, unit_hz, q=1 / math.sqrt(2), codes=range(8)):
    """Corner of each code of the closed form with a loop delay left uncancelled.

    Only Q and the unit corner matter, so R and gm take the plan's values and R1eff follows from Q.
    """
    r, gm = 447e3, 10e-6
    r1eff = gm * (q * r) ** 2
    cu = 1 / (2 * math.pi * unit_hz * math.sqrt(r1eff / gm))
    corners = {}
    for code in codes:
        k = code + 1
        freqs = np.logspace(math.log10(unit_hz / k) - 1.5, math.log10(unit_hz / k) + 1, 1001)
        response = closed_form_response(freqs, r, r1eff, gm, k * cu, k * cu, tau=delay)
        corners[code] = corner_frequency(freqs, response, reference_hz=freqs[0])
    return corners


def delay_from_spread(spread_pct, unit_hz, limit=1.5e-6):
    """Uncancelled loop delay that puts code 0 spread_pct away from the mean of k fc over codes 1 to 7.

    None when the spread lies beyond the delay limit either way.
    """
    def spread(delay):
        corners = corners_with_delay(delay, unit_hz)
        mean = sum(corners[code] * (code + 1) for code in range(1, 8)) / 7
        return 100 * (corners[0] / mean - 1)

    low, high = -limit, limit
    if not spread(low) <= spread_pct <= spread(high):
        return None
    for _ in range(40):
        middle = (low + high) / 2
        if spread(middle) < spread_pct:
            low = middle
        else:
            high = middle
    return (low + high) / 2


RESET_TRIM = 12
TRIM_CODES = range(32)


def string_resistance(segments, switch_ohm, trim, closed_at=None):
    """Resistance of a trimmed string at a TRIM code.

    segments lists (ohm, bit) with bit None for the fixed part. A bit's bypass switch closes when
    the bit is at its closed_at level (0 unless given), which leaves its segments in parallel with
    the switch's on-resistance.
    """
    closed_at = closed_at or {}
    total = 0.0
    inserted = {}
    for ohm, bit in segments:
        if bit is None:
            total += ohm
        else:
            inserted[bit] = inserted.get(bit, 0.0) + ohm
    for bit, ohm in inserted.items():
        if (trim >> bit) & 1 != closed_at.get(bit, 0):
            total += ohm
        else:
            total += ohm * switch_ohm[bit] / (ohm + switch_ohm[bit])
    return total


def corner_divisor(r1_ratio, rb_ratio, rx_share):
    """Factor by which the corner falls when R1 and Rb are scaled by the given ratios.

    The corner goes as sqrt(gm / R1eff) with gm = ln(K) / Rb, and r_x, the share rx_share of R1eff,
    follows Rb because the conveyor's current does.
    """
    return math.sqrt(((1 - rx_share) * r1_ratio + rx_share * rb_ratio) * rb_ratio)


def trim_law(r1_ohms, rb_ohms, rx_share):
    """t of every TRIM code, the divisor of the corner against the reset code, from R1 and Rb per code."""
    if len(r1_ohms) != len(TRIM_CODES) or len(rb_ohms) != len(TRIM_CODES):
        raise ResultError("the trim law needs R1 and Rb at each of the 32 codes")
    if any(not math.isfinite(ohm) or ohm <= 0 for ohm in list(r1_ohms) + list(rb_ohms)):
        raise ResultError("a trimmed resistance is not a positive number")
    return [corner_divisor(r1_ohms[trim] / r1_ohms[RESET_TRIM], rb_ohms[trim] / rb_ohms[RESET_TRIM], rx_share)
            for trim in TRIM_CODES]
