import math
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import fit  # noqa: E402
import model as bench  # noqa: E402
from fit import FitError  # noqa: E402

# known block answers
GAIN = 8.0
POLE_HZ = 30e6
FOLLOWER = {1e3: 0.87, 10e6: 0.80, 50e6: 0.60}
CORE_SOFT_V = 0.6
WHOLE_GAIN_LESS_DB = 0.30
WHOLE_COMPRESSION_DB = -0.50
CORE_OHM = 533.0
CORE_FARAD = 1.0e-12
GATE_FARAD = 64e-15
BIAS_TAU = 20e-9
SLOW_TAU = 30e-9
LO_TAU = 1e-9
VDD = 1.8


def single_pole(frequency):
    return GAIN / math.sqrt(1 + (frequency / POLE_HZ) ** 2)


def core_at(frequency):
    return single_pole(frequency) / FOLLOWER[frequency]


def write_record(path, names, columns, times):
    with open(path, "w") as handle:
        handle.write(" ".join(("time",) + names) + "\n")
        for index, time in enumerate(times):
            handle.write(" ".join(f"{value:.12e}" for value in (time,) + tuple(column[index] for column in columns)) + "\n")


def if_times(count=2000):
    return [30e-9 + 100e-9 * index / count for index in range(count + 1)]


def differential_pair(times, amplitudes, common=1.3):
    """Positive and negative sides of a sum of cosines, amplitude by frequency."""
    differential = [sum(amplitude * math.cos(2 * math.pi * frequency * time) for frequency, amplitude in amplitudes.items()) for time in times]
    return [common + value / 2 for value in differential], [common - value / 2 for value in differential]


def core_compression(level):
    """The core's compression at a level, a tanh of known limit in the model's terms."""
    drive = GAIN / FOLLOWER[1e3] * fit.available_amplitude(level)
    return fit.describing(drive, CORE_SOFT_V)


def write_case(folder, flat_settling=False, gate_conductance=0.0):
    small = fit.available_amplitude(bench.SMALL_DBM)
    times = if_times()

    # logs of the two small-signal runs
    with open(os.path.join(folder, "core_impedance.log"), "w") as handle:
        handle.write("output_cm = 1.369\n")
        for frequency in bench.AC_FREQUENCIES:
            impedance = 1 / (1 / CORE_OHM + 2j * math.pi * frequency * CORE_FARAD)
            handle.write(f"impedance_{frequency:g} = {impedance.real:.9g} {impedance.imag:.9g}\n")
    with open(os.path.join(folder, "follower.log"), "w") as handle:
        handle.write("output_cm = 0.642\n")
        for frequency, gain in FOLLOWER.items():
            handle.write(f"gain_{frequency:g} = {gain:.9g} 0\n")
            handle.write(f"admittance_{frequency:g} = {gate_conductance:.9g} {2 * math.pi * frequency * GATE_FARAD:.9g}\n")

    # core alone: two small tones, then one tone a level
    positive, negative = differential_pair(times, {10e6: core_at(10e6) * small, 50e6: core_at(50e6) * small})
    write_record(os.path.join(folder, "core_tones.dat"), ("outp", "outn"), (positive, negative), times)
    for level in bench.CORE_LEVELS_DBM:
        amplitude = core_at(10e6) * fit.available_amplitude(level) * core_compression(level)
        positive, negative = differential_pair(times, {10e6: amplitude})
        write_record(os.path.join(folder, f"core_level_{level:g}.dat"), ("outp", "outn"), (positive, negative), times)

    # follower alone, linear, at the core output of each level
    for level in (bench.SMALL_DBM,) + bench.CORE_LEVELS_DBM:
        amplitude = core_at(10e6) * fit.available_amplitude(level) * core_compression(level)
        gate = [amplitude * math.cos(2 * math.pi * 10e6 * time) for time in times]
        output = [FOLLOWER[10e6] * value for value in gate]
        write_record(os.path.join(folder, f"follower_level_{level:g}.dat"), ("gate", "output"), (gate, output), times)

    # whole core, a known step below the model and with a known compression
    for level, compression_db in ((-40.0, 0.0), (-20.0, WHOLE_COMPRESSION_DB)):
        amplitude = single_pole(10e6) * 10 ** ((compression_db - WHOLE_GAIN_LESS_DB) / 20) * fit.available_amplitude(level)
        positive, negative = differential_pair(times, {10e6: amplitude}, common=0.642)
        write_record(os.path.join(folder, f"whole_level_{level:g}.dat"), ("bbp", "bbn"), (positive, negative), times)

    # EN_BIAS at 10 ns, every signal one pole, the CS tail the slowest
    times = [600e-9 * index / 6000 for index in range(6001)]
    enable = [0.0 if time < 10e-9 else VDD for time in times]

    def settling(tau, final):
        return [0.0 if time < 10e-9 else final * (1 - math.exp(-(time - 10e-9) / tau)) for time in times]

    signals = [settling(BIAS_TAU, 0.5), settling(BIAS_TAU, 0.3), settling(SLOW_TAU, 0.3), settling(BIAS_TAU, 0.6), settling(BIAS_TAU, 0.64)]
    if flat_settling:
        signals[0] = [0.5 for time in times]
    write_record(os.path.join(folder, "settling.dat"), ("en_bias",) + bench.BIAS_SIGNALS, [enable] + signals, times)

    # EN_LO at 5 ns, the LO swing rising with one time constant
    times = [45e-9 * index / 9000 for index in range(9001)]
    enable = [0.0 if time < 5e-9 else VDD for time in times]
    swing = [0.0 if time < 5e-9 else 0.6 * (1 - math.exp(-(time - 5e-9) / LO_TAU)) * math.sin(2 * math.pi * bench.LO_HZ * time) for time in times]
    write_record(os.path.join(folder, "lo_path.dat"), ("en_lo", "lo_swing"), (enable, swing), times)


class AssemblyTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cwd = os.getcwd()
        os.chdir(ROOT)

    def tearDown(self):
        os.chdir(self.cwd)
        shutil.rmtree(self.folder)

    def test_blocks_and_parameters(self):
        write_case(self.folder)
        parameters, blocks = bench.assemble(self.folder, VDD)

        # the pole and the gain split come from the follower's gains at each IF
        self.assertAlmostEqual(blocks["pole_mhz"], POLE_HZ / 1e6, delta=0.01)
        self.assertAlmostEqual(parameters["CORE_GAIN_DB"], 20 * math.log10(GAIN / FOLLOWER[1e3]), delta=0.005)
        self.assertAlmostEqual(parameters["FOLLOWER_GAIN_DB"], 20 * math.log10(FOLLOWER[1e3]), delta=0.005)
        self.assertAlmostEqual(blocks["follower_gain_db"], 20 * math.log10(FOLLOWER[10e6]), delta=0.005)
        self.assertAlmostEqual(blocks["rfcore_gain_db"], 20 * math.log10(core_at(10e6)), delta=0.005)
        self.assertAlmostEqual(blocks["follower_input_ff"], GATE_FARAD * 1e15, delta=0.01)
        self.assertAlmostEqual(blocks["core_output_ohm"], CORE_OHM, delta=0.01)

        # compression limits recovered from the core's levels
        self.assertAlmostEqual(parameters["CORE_SOFT_V"], CORE_SOFT_V, delta=0.03)
        self.assertAlmostEqual(blocks["core_compression_db"], 20 * math.log10(core_compression(-20.0)), delta=0.005)
        self.assertAlmostEqual(blocks["follower_compression_db"], 0.0, delta=0.001)

        # settling, and the whole core's own figures
        self.assertAlmostEqual(blocks["bias_settle_ns"], SLOW_TAU * math.log(50) * 1e9, delta=0.5)
        self.assertGreaterEqual(blocks["lo_settle_ns"], LO_TAU * math.log(50) * 1e9)
        self.assertLess(blocks["lo_settle_ns"], (LO_TAU * math.log(50) + 2 / bench.LO_HZ) * 1e9)
        self.assertAlmostEqual(blocks["transistor_gain_db"], 20 * math.log10(single_pole(10e6)) - WHOLE_GAIN_LESS_DB, delta=0.005)
        self.assertAlmostEqual(blocks["transistor_compression_db"], WHOLE_COMPRESSION_DB, delta=0.005)

    @unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
    def test_model_against_known_answers(self):
        write_case(self.folder)
        figures = bench.evaluate(self.folder, VDD)

        # the model's gain is the single pole's at 10 MHz, with its pole factor
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(single_pole(10e6)), delta=0.03)

        # the model lies above the whole core by the known step, with that sign
        self.assertAlmostEqual(figures["gain_error_db"], WHOLE_GAIN_LESS_DB, delta=0.03)
        model_compression = 20 * math.log10(core_compression(-20.0))
        self.assertAlmostEqual(figures["compression_db"], model_compression, delta=0.03)
        self.assertAlmostEqual(figures["compression_error_db"], model_compression - WHOLE_COMPRESSION_DB, delta=0.03)

    def test_flat_settling_fails(self):
        write_case(self.folder, flat_settling=True)
        with self.assertRaises(FitError):
            bench.assemble(self.folder, VDD)

    def test_resistive_gate_fails(self):
        write_case(self.folder, gate_conductance=1e-4)
        with self.assertRaises(FitError):
            bench.assemble(self.folder, VDD)

    def test_missing_record_fails(self):
        write_case(self.folder)
        os.remove(os.path.join(self.folder, "follower_level_-15.dat"))
        with self.assertRaises(FitError):
            bench.assemble(self.folder, VDD)


class SplitTest(unittest.TestCase):
    def test_follower_replaced(self):
        text = bench.split_subcircuit(os.path.join(ROOT, "spice", "gibmix_core.spice"))
        self.assertRegex(text, r"(?m)^\.subckt gibmix_core_split VDD VSS RF_IN LO_P LO_N IREF EN_BIAS EN_LO outp outn cload=0$")
        self.assertNotRegex(text, r"(?m)^Xfollower")
        self.assertRegex(text, r"(?m)^Cfollowerp outp VSS \{cload\}$")
        self.assertRegex(text, r"(?m)^\.ends gibmix_core_split")

    def test_follower_output_used_elsewhere(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "core.spice")
            with open(path, "w") as handle:
                handle.write(".subckt gibmix_core VDD VSS VDD_BB RF_IN BB_P BB_N\n"
                             "Xfollower VDD_BB VSS outp outn BB_P BB_N vb_sf follower\n"
                             "Cprobe BB_P VSS 1f\n"
                             ".ends gibmix_core\n")
            with self.assertRaises(FitError):
                bench.split_subcircuit(path)
        finally:
            shutil.rmtree(folder)


if __name__ == "__main__":
    unittest.main()
