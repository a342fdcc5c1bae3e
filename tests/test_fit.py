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


def sampled(function, start, stop, count):
    times = [start + (stop - start) * index / count for index in range(count + 1)]
    return times, [function(time) for time in times]


class ToneTest(unittest.TestCase):
    def test_amplitude_and_phase(self):
        times, values = sampled(lambda t: 0.3 + 0.02 * math.cos(2 * math.pi * 10e6 * t - 0.5) + 0.01 * math.sin(2 * math.pi * 40e6 * t), 0, 100e-9, 4000)
        first = fit.tone(times, values, 10e6)
        self.assertAlmostEqual(abs(first), 0.02, delta=2e-6)
        self.assertAlmostEqual(math.atan2(first.imag, first.real), -0.5, delta=1e-3)
        self.assertAlmostEqual(abs(fit.tone(times, values, 40e6)), 0.01, delta=2e-6)
        self.assertAlmostEqual(fit.mean(times, values), 0.3, delta=1e-6)

    def test_partial_period(self):
        times, values = sampled(lambda t: math.cos(2 * math.pi * 10e6 * t), 0, 130e-9, 1300)
        with self.assertRaises(FitError):
            fit.tone(times, values, 10e6)

    def test_period_amplitudes(self):
        frequency = 2.45e9

        def swing(t):
            envelope = 0.0 if t < 5e-9 else 0.5 * (1 - math.exp(-(t - 5e-9) / 1e-9))
            return envelope * math.sin(2 * math.pi * frequency * t)

        times, values = sampled(swing, 0, 40e-9, 8000)
        ends, amplitudes = fit.period_amplitudes(times, values, frequency, 5e-9)
        self.assertAlmostEqual(amplitudes[-1], 0.5, delta=1e-3)
        self.assertLess(amplitudes[0], 0.15)
        settle = fit.settle_time(ends, amplitudes, 5e-9, 0.02, 5e-9)
        # whole periods make the figure late by up to two periods, never early
        self.assertGreaterEqual(settle, 1e-9 * math.log(50))
        self.assertLess(settle, 1e-9 * math.log(50) + 2 / frequency)


class PoleTest(unittest.TestCase):
    def response(self, gain, corner, frequency):
        return gain / math.sqrt(1 + (frequency / corner) ** 2)

    def test_known_pole(self):
        corner, gain = fit.pole(10e6, self.response(8, 200e6, 10e6), 50e6, self.response(8, 200e6, 50e6))
        self.assertAlmostEqual(corner / 1e6, 200, delta=0.01)
        self.assertAlmostEqual(gain, 8, delta=1e-6)

    def test_rising_gain(self):
        with self.assertRaises(FitError):
            fit.pole(10e6, self.response(8, 200e6, 50e6), 50e6, self.response(8, 200e6, 10e6))

    def test_frequencies_in_either_order(self):
        with self.assertRaises(FitError):
            fit.pole(50e6, 7.9, 10e6, 8.0)

    def test_steeper_than_one_pole(self):
        with self.assertRaises(FitError):
            fit.pole(10e6, 8.0, 50e6, 1.0)


class ImpedanceTest(unittest.TestCase):
    def test_parallel_rc(self):
        omega = 2 * math.pi * 10e6
        impedance = 1 / (1 / 532.0 + 1j * omega * 1.1e-12)
        resistance, capacitance = fit.parallel_rc(impedance, 10e6)
        self.assertAlmostEqual(resistance, 532.0, delta=1e-6)
        self.assertAlmostEqual(capacitance, 1.1e-12, delta=1e-18)

    def test_inductive(self):
        with self.assertRaises(FitError):
            fit.parallel_rc(complex(500, 20), 10e6)


class CompressionTest(unittest.TestCase):
    def test_describing_function(self):
        self.assertAlmostEqual(fit.describing(1e-3), 1.0, delta=1e-6)
        self.assertAlmostEqual(fit.describing(0.2), 1 - 0.2 ** 2 / 4, delta=2e-4)
        # a hard limiter's fundamental is 4/pi of its limit
        self.assertAlmostEqual(fit.describing(200), 4 / math.pi / 200, delta=1e-5)
        self.assertAlmostEqual(fit.describing(200, soft=1e3, hard=1.0), 4 / math.pi / 200, delta=2e-4)
        with self.assertRaises(FitError):
            fit.describing(0.0)

    def test_fit_recovers_soft_and_hard_limits(self):
        drives = [0.0316, 0.1, 0.178, 0.316]
        for soft, hard in ((1.0, 0.3), (0.5, 0.6), (0.5, 1e3)):
            with self.subTest(soft=soft, hard=hard):
                compression = [20 * math.log10(fit.describing(drive, soft, hard)) for drive in drives]
                fitted = fit.fit_compression(drives, compression)
                predicted = [20 * math.log10(fit.describing(drive, *fitted)) for drive in drives]
                for value, measured in zip(predicted, compression):
                    self.assertAlmostEqual(value, measured, delta=0.01)
                # parameters are told apart only where the clip is reached
                if hard < 0.5:
                    self.assertAlmostEqual(fitted[0], soft, delta=0.05 * soft)
                    self.assertAlmostEqual(fitted[1], hard, delta=0.05 * hard)

    def test_fit_tells_a_factor_of_two(self):
        drives = [0.0316, 0.1, 0.178, 0.316]
        first = [20 * math.log10(fit.describing(drive, 0.4, 0.5)) for drive in drives]
        second = [20 * math.log10(fit.describing(drive, 0.2, 0.5)) for drive in drives]
        self.assertGreater(fit.fit_compression(drives, first)[0], 1.6 * fit.fit_compression(drives, second)[0])

    def test_fit_needs_levels(self):
        with self.assertRaises(FitError):
            fit.fit_compression([0.1], [-0.1])
        with self.assertRaises(FitError):
            fit.fit_compression([0.1, 0.2], [-0.1])
        with self.assertRaises(FitError):
            fit.fit_compression([0.1, -0.2], [-0.1, -0.2])

    def test_iip3(self):
        self.assertAlmostEqual(fit.iip3_dbm(-30, 1.0, 1e-3), 0.0, delta=1e-9)
        self.assertAlmostEqual(fit.iip3_dbm(-30, 1e-3, 1.0), -60.0, delta=1e-9)
        with self.assertRaises(FitError):
            fit.iip3_dbm(-30, 1.0, 0.0)

    def test_available_amplitude(self):
        # 0.1 uW available from 50 ohm is 3.16 mV peak across a matched load
        self.assertAlmostEqual(fit.available_amplitude(-40), 3.1623e-3, delta=1e-7)


class SettleTest(unittest.TestCase):
    def test_rising(self):
        times, values = sampled(lambda t: 0.0 if t < 10e-9 else 1 - math.exp(-(t - 10e-9) / 20e-9), 0, 600e-9, 6000)
        settle = fit.settle_time(times, values, fit.rise(times, [0 if t < 10e-9 else 1.8 for t in times], 0.9), 0.02, 50e-9)
        self.assertAlmostEqual(settle, 20e-9 * math.log(50), delta=0.2e-9)

    def test_from_above_with_start(self):
        times, values = sampled(lambda t: 2.0 if t < 100e-9 else 1 + math.exp(-(t - 100e-9) / 10e-9), 0, 600e-9, 6000)
        settle = fit.settle_time(times, values, 100e-9, 0.02, 50e-9)
        self.assertAlmostEqual(settle, 10e-9 * math.log(50), delta=0.2e-9)

    def test_never_settles(self):
        times, values = sampled(lambda t: 1 + 0.1 * math.sin(2 * math.pi * 20e6 * t), 0, 600e-9, 6000)
        with self.assertRaises(FitError):
            fit.settle_time(times, values, 0, 0.02, 50e-9)

    def test_flat_record(self):
        # an enable that moves nothing must not read as settled at once
        times, values = sampled(lambda t: 1.0, 0, 600e-9, 6000)
        with self.assertRaises(FitError):
            fit.settle_time(times, values, 10e-9, 0.02, 50e-9)

    def test_no_rise(self):
        with self.assertRaises(FitError):
            fit.rise([0, 1e-9, 2e-9], [1.8, 1.8, 0.0], 0.9)


class RecordTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)

    def write(self, text):
        path = os.path.join(self.folder, "record.dat")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_columns(self):
        record = fit.read_columns(self.write("time a b\n0 1 2\n1e-9 3 4\n2e-9 5 6\n"), ("b",))
        self.assertEqual(record["b"], [2.0, 4.0, 6.0])

    def test_other_scale(self):
        record = fit.read_columns(self.write("frequency s11_db\n2e9 -26\n2.1e9 -25\n2.2e9 -24\n"), ("s11_db",), scale="frequency")
        self.assertEqual(record["frequency"], [2e9, 2.1e9, 2.2e9])
        with self.assertRaises(FitError):
            fit.read_columns(self.write("frequency s11_db\n2e9 -26\n2.1e9 -25\n2.2e9 -24\n"), ("s11_db",))

    def test_missing_file(self):
        with self.assertRaises(FitError):
            fit.read_columns(os.path.join(self.folder, "none.dat"), ("a",))

    def test_missing_column(self):
        with self.assertRaises(FitError):
            fit.read_columns(self.write("time a\n0 1\n1e-9 2\n2e-9 3\n"), ("b",))

    def test_garbled_line(self):
        with self.assertRaises(FitError):
            fit.read_columns(self.write("time a\n0 1\n1e-9 x\n2e-9 3\n"), ("a",))

    def test_short_line(self):
        with self.assertRaises(FitError):
            fit.read_columns(self.write("time a\n0 1\n1e-9\n2e-9 3\n"), ("a",))

    def test_time_backwards(self):
        with self.assertRaises(FitError):
            fit.read_columns(self.write("time a\n0 1\n2e-9 2\n1e-9 3\n"), ("a",))

    def test_not_finite(self):
        with self.assertRaises(FitError):
            fit.read_columns(self.write("time a\n0 1\n1e-9 nan\n2e-9 3\n"), ("a",))


class BenchTest(unittest.TestCase):
    def test_probe_subcircuit(self):
        text = bench.probe_subcircuit(os.path.join(ROOT, "spice", "gibmix_core.spice"))
        self.assertRegex(text, r"(?m)^\.subckt gibmix_core_probe .* BB_P BB_N outp outn$")
        self.assertRegex(text, r"(?m)^\.ends gibmix_core_probe")

    def test_probe_needs_the_subcircuit(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "other.spice")
            with open(path, "w") as handle:
                handle.write(".subckt other A B\n.ends other\n")
            with self.assertRaises(FitError):
                bench.probe_subcircuit(path)
        finally:
            shutil.rmtree(folder)

    def test_printed(self):
        self.assertEqual(bench.printed("x\nimpedance_1e+07 = 531.4 -19.5\n", "impedance_1e+07", 2), [531.4, -19.5])
        with self.assertRaises(FitError):
            bench.printed("output_cm = 1.3\noutput_cm = 1.4\n", "output_cm")
        with self.assertRaises(FitError):
            bench.printed("output_cm = high\n", "output_cm")
        with self.assertRaises(FitError):
            bench.printed("", "output_cm")


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed")
class ModelTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.cwd = os.getcwd()
        os.chdir(ROOT)

    def tearDown(self):
        os.chdir(self.cwd)
        shutil.rmtree(self.folder)

    def figures(self, **changes):
        parameters = dict(
            CORE_GAIN_DB=20.0, CORE_SOFT_V=0.5, CORE_CLIP_V=1e3, FOLLOWER_GAIN_DB=0.0, FOLLOWER_SOFT_V=1e3, FOLLOWER_CLIP_V=1e3,
            CLIP_ORDER=fit.CLIP_ORDER, POLE_MHZ=1e5, OFFSET_V=0.0, VCM_V=0.9, SETTLE_NS=150.0, LO_SETTLE_NS=10.0)
        parameters.update(changes)
        return bench.model_figures(self.folder, parameters)

    def test_gain_and_tanh_products(self):
        figures = self.figures()
        self.assertAlmostEqual(figures["gain_db"], 20.0, delta=0.02)

        # A tanh(x/A) has its intercept at x = 2A, here 0.1 V of available amplitude
        self.assertAlmostEqual(figures["iip3_dbm"], 10 * math.log10((2 * 0.1) ** 2 / 0.4), delta=0.3)

        # -20 dBm drives x to 0.316 V
        drive = 10 * fit.available_amplitude(-20) / 0.5
        self.assertAlmostEqual(figures["compression_db"], 20 * math.log10(fit.describing(drive)), delta=0.02)

    def test_stages_multiply(self):
        figures = self.figures(CORE_GAIN_DB=21.5, FOLLOWER_GAIN_DB=-1.5, CORE_SOFT_V=1e3)
        self.assertAlmostEqual(figures["gain_db"], 20.0, delta=0.02)

    def test_core_clip_reached(self):
        # -20 dBm drives the core to 0.316 V, three times its clip
        figures = self.figures(CORE_SOFT_V=1e3, CORE_CLIP_V=0.1)
        drive = 10 * fit.available_amplitude(-20)
        expected = 20 * math.log10(fit.describing(drive, 1e3, 0.1))
        self.assertLess(expected, -6.0)
        self.assertAlmostEqual(figures["compression_db"], expected, delta=0.05)

    def test_follower_clip_reached(self):
        figures = self.figures(CORE_SOFT_V=1e3, FOLLOWER_GAIN_DB=-6.0206, FOLLOWER_CLIP_V=0.05)
        drive = 5 * fit.available_amplitude(-20)
        self.assertAlmostEqual(figures["compression_db"], 20 * math.log10(fit.describing(drive, 1e3, 0.05)), delta=0.05)

    def test_pole_at_the_if(self):
        figures = self.figures(POLE_MHZ=10.0)
        self.assertAlmostEqual(figures["gain_db"], 20.0 - 10 * math.log10(2), delta=0.05)

    def test_model_not_settled(self):
        # settling far past the record start must show as lost gain
        figures = self.figures(SETTLE_NS=5000.0)
        self.assertLess(figures["gain_db"], 19.0)


if __name__ == "__main__":
    unittest.main()
