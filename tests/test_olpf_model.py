import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import netlists  # noqa: E402
from olpf_model import (BOLTZMANN, Network, ResultError, closed_form_response, corner_frequency,  # noqa: E402
                        ideal_corner, offset_sigma, read_table, thermal_sources)

R = 447e3
R1 = 0.7e6
RX = 0.3e6
GM = 10e-6
CU = 12.6e-12
FREQS = np.logspace(0, 8, 401)


def write_table(path, columns):
    bench.write_curve(path, FREQS, columns, digits=10)


def write_ideal_blocks(directory, tau=0.0, alpha_zn=1.0):
    """Block results of ideal blocks, as the block deck writes them: R, R1eff = R1 + r_x, gm with an
    optional delay, C_L and C_S of k Cu. The network adds the 1 kOhm source to R and the 1 pF load to
    C_S, so both are taken out here."""
    s = 2j * math.pi * FREQS
    g1 = 1 / (R1 + RX)
    g = 1 / (R - bench.SOURCE_OHM)
    gm = GM / (1 + s * tau)
    zero = np.zeros(len(FREQS), dtype=complex)
    drives = {
        "vin": {"r_vin": g, "r_n1": -g},
        "n1": {"r_vin": -g, "r_n1": g, "cc_vc": -g1, "cc_vout": -(1 - alpha_zn) * g1, "vx": R1 / (R1 + RX)},
        "vc": {"ota_n1": gm, "ota_vout": -gm},
        "vout": {"cc_vc": g1, "cc_vout": (1 - alpha_zn) * g1},
        "xinj": {"vx": R1 * RX / (R1 + RX)},
    }
    names = ("r_vin", "r_n1", "cc_n1", "cc_vc", "cc_vout", "ota_n1", "ota_vc", "ota_vout", "vx")
    for index, node in enumerate(("vin", "n1", "vc", "vout", "xinj")):
        columns = {}
        for name in names:
            value = zero + drives[node].get(name, 0)
            columns["re_" + name] = value.real
            columns["im_" + name] = value.imag
        write_table(os.path.join(directory, f"sweep{index}.dat"), columns)
    for code in range(8):
        k = code + 1
        write_table(os.path.join(directory, f"bank_code{code}.dat"), {
            "re_cl": zero.real, "im_cl": (s * k * CU).imag,
            "re_cs": zero.real, "im_cs": (s * (k * CU - bench.LOAD_FARAD)).imag})
    for name in ("ccn_zp", "ccn_vout", "ccn_sum", "otan_p", "otan_n", "otan_sum"):
        write_table(os.path.join(directory, f"noise_{name}.dat"), {"density": zero.real + 1e-15})


def ideal_corners(directory):
    freqs, blocks, banks, _, _, _ = bench.load_blocks(directory)
    return [corner_frequency(freqs, bench.build_network(freqs, blocks, banks[code], []).response())
            for code in range(8)]


class ClosedForm(unittest.TestCase):
    def test_ideal_corners(self):
        f0, q = ideal_corner(R, R1 + RX, GM, CU, 0)
        self.assertAlmostEqual(f0, 39.95e3, delta=20)
        self.assertAlmostEqual(q, 0.707, delta=0.002)
        self.assertAlmostEqual(ideal_corner(R, R1 + RX, GM, CU, 7)[0], 4.994e3, delta=5)

    def test_butterworth_corner(self):
        for code, expected in ((0, 39.95e3), (7, 4.994e3)):
            k = code + 1
            response = closed_form_response(FREQS, R, R1 + RX, GM, k * CU, k * CU)
            self.assertAlmostEqual(corner_frequency(FREQS, response) / expected, 1, delta=0.003)

    def test_delay_raises_corner(self):
        ideal = corner_frequency(FREQS, closed_form_response(FREQS, R, R1 + RX, GM, CU, CU))
        delayed = corner_frequency(FREQS, closed_form_response(FREQS, R, R1 + RX, GM, CU, CU, tau=0.5e-6))
        cancelled = corner_frequency(FREQS, closed_form_response(FREQS, R, R1 + RX, GM, CU, CU, tau=0.5e-6,
                                                                 rz_cu=0.5e-6))
        self.assertGreater(delayed / ideal, 1.05)
        self.assertAlmostEqual(cancelled / ideal, 1, delta=0.002)

    def test_alpha_loss_damps(self):
        f0 = ideal_corner(R, R1 + RX, GM, CU, 0)[0]
        ideal = abs(closed_form_response([f0], R, R1 + RX, GM, CU, CU)[0])
        lossy = abs(closed_form_response([f0], R, R1 + RX, GM, CU, CU, alpha_zn=0.8)[0])
        self.assertAlmostEqual(ideal, 0.707, delta=0.002)
        self.assertLess(lossy, 0.69)

    def test_weak_copy_lowers_corner(self):
        ideal = corner_frequency(FREQS, closed_form_response(FREQS, R, R1 + RX, GM, CU, CU))
        weak = corner_frequency(FREQS, closed_form_response(FREQS, R, R1 + RX, GM, CU, CU, alpha_zp=0.5))
        self.assertLess(weak / ideal, 0.9)


class CornerReading(unittest.TestCase):
    def test_first_fall_after_peak(self):
        freqs = np.array([10.0, 100.0, 1e3, 2e3, 4e3, 8e3])
        gains_db = np.array([0.0, 0.0, 2.0, -1.0, -5.0, -20.0])
        corner = corner_frequency(freqs, 10 ** (gains_db / 20))
        self.assertGreater(corner, 2e3)
        self.assertLess(corner, 4e3)

    def test_no_fall_fails(self):
        with self.assertRaises(ResultError):
            corner_frequency(FREQS, np.ones(len(FREQS)))


class NodalNetwork(unittest.TestCase):
    def test_ideal_blocks_through_the_loader(self):
        with tempfile.TemporaryDirectory() as directory:
            write_ideal_blocks(directory)
            corners = ideal_corners(directory)
        self.assertAlmostEqual(corners[0] / 39.95e3, 1, delta=0.003)
        self.assertAlmostEqual(corners[7] / 4.994e3, 1, delta=0.003)

    def test_network_matches_closed_form(self):
        with tempfile.TemporaryDirectory() as directory:
            write_ideal_blocks(directory, tau=0.4e-6)
            freqs, blocks, banks, _, _, _ = bench.load_blocks(directory)
        network = bench.build_network(freqs, blocks, banks[0], []).response()
        closed = closed_form_response(freqs, R, R1 + RX, GM, CU, CU, tau=0.4e-6)
        self.assertLess(np.max(np.abs(network - closed)), 1e-3)

    def test_delay_sign_through_the_network(self):
        with tempfile.TemporaryDirectory() as directory:
            write_ideal_blocks(directory)
            ideal = ideal_corners(directory)[0]
            write_ideal_blocks(directory, tau=0.5e-6)
            delayed = ideal_corners(directory)[0]
        self.assertGreater(delayed / ideal, 1.05)

    def test_block_parameters(self):
        with tempfile.TemporaryDirectory() as directory:
            write_ideal_blocks(directory, tau=0.3e-6)
            freqs, blocks, _, x_impedance, x_per_n1, _ = bench.load_blocks(directory)
        params = bench.block_parameters(freqs, blocks, x_impedance, x_per_n1, R1)
        self.assertAlmostEqual(params["r1eff"] / (R1 + RX), 1, delta=1e-6)
        self.assertAlmostEqual(params["rx"] / RX, 1, delta=1e-6)
        self.assertAlmostEqual(params["gm"] / GM, 1, delta=1e-3)
        self.assertAlmostEqual(params["alpha_zp"], 1, delta=1e-6)
        self.assertAlmostEqual(params["tau"] / 0.3e-6, 1, delta=0.03)

    def test_resistor_noise(self):
        network = Network(FREQS, 1e3)
        conductance = np.full(len(FREQS), 1 / R, dtype=complex)
        resistor = {("vin", "vin"): conductance, ("vin", "n1"): -conductance, ("n1", "vin"): -conductance,
                    ("n1", "n1"): conductance}
        network.add_block(resistor)
        for node in ("vc", "vout"):
            network.add_admittance(node, node, 1.0)
        network.add_capacitor("n1", None, 1e-15)
        sources = thermal_sources(resistor, 300.0)
        sources += thermal_sources({("vin", "vin"): np.full(len(FREQS), 1e-3, dtype=complex)}, 300.0)
        density = network.noise_density(sources, node="n1")
        self.assertAlmostEqual(density[0] / math.sqrt(4 * BOLTZMANN * 300 * (R + 1e3)), 1, delta=1e-3)


SMALL_NETLIST = """.subckt olpf_core N1 VOUT VMID VDD VSS
X1 net_1 xcl_g0 VSS sky130_fd_pr__res_high_po_0p35 l=41
X2 xcl_p0 vc VSS sky130_fd_pr__res_high_po_0p35 l=58
C1 N1 VSS 1e-13
C2 N1 xccii_phigh 3e-14
C3 vc VOUT 2e-16
C4 net_1 VMID 5.7e-13
C5 xota_ca vc 4e-15
C6 xccii_dn xota_ga 1e-15
C7 x VSS 2e-13
C8 net_9 VSS 1e-12
.ends
.subckt olpf_ccii Y X ZP ZN VDD VSS NB PB
xpya pyd Y phigh phigh sky130_fd_pr__pfet_01v8_lvt w=60 l=2
xm1 dn dn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt olpf_r1_trim A B TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 WELL VDD VSS
XU1 U1 B VSS sky130_fd_pr__res_high_po_0p35 l=17.98
XN0 B N0G U1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends
.subckt olpf_ota INP INN OUTP OUTN VDD VSS NB
XI1 CA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=2
XNA TA GA VSS VSS sky130_fd_pr__nfet_01v8 w=1.9 l=11
.ends
.subckt olpf_bank_rz TOP RET HOLDV VDD VSS
XZ0 TOP P0 VSS sky130_fd_pr__res_high_po_0p35 l=58
XZ1 G0 P1 VSS sky130_fd_pr__res_high_po_0p35 l=41
XU0 P0 RET olpf_bank_unit
XU1 P1 RET olpf_bank_unit
.ends
"""


class Parasitics(unittest.TestCase):
    def test_placement_by_net_name(self):
        network, deck = bench.place_parasitics(netlists.subckt_bodies(SMALL_NETLIST))
        self.assertIn(("n1", None, 1e-13), network)
        self.assertIn(("vc", "vout", 2e-16), network)
        lines = set(deck.splitlines())
        self.assertIn("cx0 xccii.phigh ccii_y 3.000000e-14", lines)
        self.assertIn("cx1 xcl.p1 0 5.700000e-13", lines)
        self.assertIn("cx2 xota.ca ota_inp 4.000000e-15", lines)
        self.assertIn("cx3 xccii.dn 0 1.000000e-15", lines)
        self.assertIn("cx4 xota.ga 0 1.000000e-15", lines)
        self.assertIn("cx5 ccii_x 0 2.000000e-13", lines)
        self.assertEqual(len(lines), 6)
        self.assertEqual(len(network), 2)


class BrokenResults(unittest.TestCase):
    def broken_set(self, case):
        directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, directory)
        write_ideal_blocks(directory)
        for path in (CASES / case).iterdir():
            shutil.copy(path, directory)
        return directory

    def test_garbled_line_fails(self):
        with self.assertRaises(ResultError):
            bench.load_blocks(self.broken_set("model_garbled"))

    def test_short_row_fails(self):
        with self.assertRaises(ResultError):
            bench.load_blocks(self.broken_set("model_short_row"))

    def test_wrong_column_fails(self):
        with self.assertRaises(ResultError):
            bench.load_blocks(self.broken_set("model_wrong_column"))

    def test_missing_file_fails(self):
        directory = self.broken_set("model_garbled")
        write_ideal_blocks(directory)
        os.remove(os.path.join(directory, "bank_code5.dat"))
        with self.assertRaises(ResultError):
            bench.load_blocks(directory)

    def test_not_finite_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            path = os.path.join(directory, "table.dat")
            with open(path, "w") as handle:
                handle.write("frequency density\n1 nan\n")
            with self.assertRaises(ResultError):
                read_table(path, ["frequency", "density"])

    def test_missing_printed_figure_fails(self):
        with self.assertRaises(ResultError):
            bench.printed("fc0 = 3.9e4\n", "fc1")

    def run_small_deck(self, control):
        directory = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, directory)
        with open(os.path.join(directory, "small.sp"), "w") as handle:
            handle.write(f"* small deck\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\n{control}\n.endc\n.end\n")
        original = bench.DECKS
        bench.DECKS = directory
        self.addCleanup(setattr, bench, "DECKS", original)
        return bench.run_deck("small.sp", "small", [], directory)

    def test_deck_that_ends_passes(self):
        self.assertIn("small done", self.run_small_deck('echo "small done"'))

    def test_deck_error_fails(self):
        with self.assertRaises(ResultError):
            self.run_small_deck('let x = v(nowhere)\necho "small done"')

    def test_bias_guard_fails(self):
        with self.assertRaises(ResultError):
            self.run_small_deck('echo "ERROR: bias current is below half of its expected value"\necho "small done"')

    def test_deck_that_stops_early_fails(self):
        with self.assertRaises(ResultError):
            self.run_small_deck("print v(a)")

    def test_bench_outside_signoff_exits_nonzero(self):
        env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
        result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], env=env, capture_output=True,
                                text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ERROR", result.stderr)


class Offset(unittest.TestCase):
    def ideal_network(self):
        with tempfile.TemporaryDirectory() as directory:
            write_ideal_blocks(directory)
            freqs, blocks, banks, _, _, _ = bench.load_blocks(directory)
        return bench.build_network(freqs, blocks, banks[0], [])

    def log(self, node, currents):
        lines = []
        for index, current in enumerate(currents):
            for name in bench.OFFSET_PORTS:
                lines.append(f"offset_{name}_{index} = {current if name == node else 0.0:.6e}")
        return "\n".join(lines) + "\n"

    def test_output_error_goes_through_r(self):
        inductor, output = bench.model_offset(self.ideal_network(), self.log("n1", [1e-9, -1e-9]), 2)
        self.assertLess(inductor, 1e-6)
        self.assertAlmostEqual(output / (math.sqrt(2) * 1e-9 * R), 1, delta=0.01)

    def test_zp_error_goes_through_r1eff(self):
        inductor, output = bench.model_offset(self.ideal_network(), self.log("vc", [1e-9, -1e-9]), 2)
        self.assertAlmostEqual(inductor / (math.sqrt(2) * 1e-9 * (R1 + RX)), 1, delta=0.01)
        self.assertAlmostEqual(output / inductor, 1, delta=0.01)

    def test_missing_sample_fails(self):
        with self.assertRaises(ResultError):
            bench.model_offset(self.ideal_network(), self.log("vc", [1e-9, -1e-9]), 3)

    def test_seeded_header(self):
        with tempfile.TemporaryDirectory() as directory:
            header = os.path.join(directory, "header.spice")
            with open(header, "w") as handle:
                handle.write("* tt\n.option seed=1 \n.temp 27\n")
            with open(bench.seeded_header(header, directory, 102)) as handle:
                self.assertEqual(handle.read(), "* tt\n.option seed=102\n.temp 27\n")
            with open(header, "w") as handle:
                handle.write("* tt\n.temp 27\n")
            with self.assertRaises(ResultError):
                bench.seeded_header(header, directory, 102)

    def test_terms(self):
        inductor, output = offset_sigma(R, R1 + RX, 0.8e-3, 2e-9)
        self.assertAlmostEqual(inductor, 2.154e-3, delta=2e-6)
        self.assertAlmostEqual(output, inductor)
        _, output = offset_sigma(R, R1 + RX, 0.8e-3, 2e-9, outp_sigma=10e-9)
        self.assertAlmostEqual(output, math.hypot(2.154e-3, R * 10e-9), delta=2e-6)


if __name__ == "__main__":
    unittest.main()
