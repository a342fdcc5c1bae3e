import functools
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "iq.py"
WAKE_SCRIPT = ROOT / "benches" / "iq_wake.py"
DECK = ROOT / "benches" / "iq_conversion.sp"
WAKE_DECK = ROOT / "benches" / "iq_wakeup.sp"
SEQUENCER = ROOT / "rtl" / "gibmix_seq.sv"

# load the script without leaving a bytecode cache in benches
writes_bytecode = sys.dont_write_bytecode
sys.dont_write_bytecode = True
sys.path.insert(0, str(SCRIPT.parent))
specification = importlib.util.spec_from_file_location("iq", SCRIPT)
iq = importlib.util.module_from_spec(specification)
specification.loader.exec_module(iq)
specification = importlib.util.spec_from_file_location("iq_wake", WAKE_SCRIPT)
iq_wake = importlib.util.module_from_spec(specification)
specification.loader.exec_module(iq_wake)
sys.dont_write_bytecode = writes_bytecode

DEFAULTS = iq.parse_arguments([])
LO_FREQUENCY = DEFAULTS.lo_frequency
IF_FREQUENCY = DEFAULTS.if_frequency
OFFSET_START = DEFAULTS.offset_start
OFFSET_STOP = OFFSET_START + DEFAULTS.offset_periods / LO_FREQUENCY
IF_START = DEFAULTS.if_start
END = IF_START + 1 / IF_FREQUENCY + 2e-9
TONE_START = (OFFSET_STOP + IF_START) / 2
STEP = 5e-12
AVAILABLE = math.sqrt(0.4e-4) / 2
GAIN_DB = 14.0


@functools.lru_cache
def sample_times(end=END):
    # uneven steps, as the simulator takes them
    times = [0.0]
    index = 0
    while times[-1] < end:
        times.append(min(times[-1] + STEP * (1 + 0.4 * math.sin(2.1 * index)), end))
        index += 1
    return tuple(times)


def lo_ripple(amplitude, phase):
    def value(time):
        angle = 2 * math.pi * LO_FREQUENCY * time + phase
        return amplitude * (math.sin(angle) + 0.4 * math.sin(2 * angle + 0.7))
    return value


def channel(amplitude, phase_deg, offset=0.0, ripple=0.002):
    # a tone of cos reference that starts at TONE_START, on an offset and LO ripple
    wobble = lo_ripple(ripple, math.radians(phase_deg))
    omega = 2 * math.pi * IF_FREQUENCY

    def value(time):
        tone = amplitude * math.cos(omega * time + math.radians(phase_deg)) if time >= TONE_START else 0.0
        return offset + tone + wobble(time)
    return value


def pair(ratio, error_deg, phase_i_deg=37.0, offsets=(0.0, 0.0)):
    amplitude_i = AVAILABLE * 10 ** (GAIN_DB / 20)
    return {
        "bbi": channel(amplitude_i, phase_i_deg, offsets[0]),
        "bbq": channel(amplitude_i * ratio, phase_i_deg + 90 + error_deg, offsets[1]),
    }


def closed_form(ratio, error_deg):
    cosine = math.cos(math.radians(error_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2) / (1 - 2 * ratio * cosine + ratio ** 2))


def build_record(columns, end=END):
    times = sample_times(end)
    record = {"time": list(times)}
    for name, function in columns.items():
        record[name] = [function(time) for time in times]
    return record


def write_record(path, record):
    with open(path, "w") as handle:
        handle.write(" ".join(record) + "\n")
        for row in zip(*record.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = float(value)
    return figures


def measure(record):
    result = iq.measure(
        record, LO_FREQUENCY, OFFSET_START, DEFAULTS.offset_periods, IF_START, IF_FREQUENCY, DEFAULTS.rf_dbm,
    )
    return parse_figures("\n".join(iq.report(result)))


class ImageRejection(unittest.TestCase):
    def assert_matches(self, figures, ratio, error_deg):
        self.assertAlmostEqual(figures["gain_i_db"], GAIN_DB, delta=0.01)
        self.assertAlmostEqual(figures["gain_q_db"], GAIN_DB + 20 * math.log10(ratio), delta=0.01)
        self.assertAlmostEqual(figures["gain_error_db"], 20 * math.log10(ratio), delta=0.002)
        self.assertAlmostEqual(figures["phase_error_deg"], error_deg, delta=0.01)
        self.assertAlmostEqual(figures["irr_db"], closed_form(ratio, error_deg), delta=0.05)

    def test_phase_error_both_signs(self):
        for error_deg in (2.0, -2.0, 0.5, -0.5):
            with self.subTest(error_deg=error_deg):
                figures = measure(build_record(pair(1.02, error_deg)))
                self.assert_matches(figures, 1.02, error_deg)

    def test_unequal_channels_both_orders(self):
        for ratio in (0.955, 1 / 0.955):
            with self.subTest(ratio=ratio):
                figures = measure(build_record(pair(ratio, 1.0)))
                self.assert_matches(figures, ratio, 1.0)
                self.assertEqual(figures["gain_error_db"] > 0, ratio > 1)

    def test_reference_phase(self):
        # the sense of Q against I holds whatever the phase of I
        for phase_i_deg in (-170.0, -60.0, 0.0, 95.0, 179.0):
            with self.subTest(phase_i_deg=phase_i_deg):
                figures = measure(build_record(pair(1.01, -1.5, phase_i_deg)))
                self.assert_matches(figures, 1.01, -1.5)

    def test_q_lagging(self):
        # Q lagging I by 89 degrees puts the image in the wanted sideband
        leading = measure(build_record(pair(1.02, -1.0)))
        lagging = measure(build_record(pair(1.02, 179.0)))
        self.assertAlmostEqual(lagging["phase_error_deg"], 179.0, delta=0.01)
        self.assertAlmostEqual(lagging["irr_db"], -closed_form(1.02, -1.0), delta=0.05)
        self.assertLess(lagging["irr_db"], -30)
        self.assertGreater(leading["irr_db"], 30)

    def test_wanted_and_image_tones(self):
        # I - jQ built from a wanted tone W at +w and an image M at -w, so the
        # rejection is W over M whatever the image's phase
        omega = 2 * math.pi * IF_FREQUENCY
        wanted, image = 0.02, 0.02 * 10 ** (-35 / 20)
        for image_phase in (0.0, 1.0, 2.5, -2.0):
            with self.subTest(image_phase=image_phase):
                def complex_baseband(time):
                    if time < TONE_START:
                        return 0j
                    return wanted * complex(math.cos(omega * time), math.sin(omega * time)) + image * complex(
                        math.cos(omega * time + image_phase), -math.sin(omega * time + image_phase))
                figures = measure(build_record({
                    "bbi": lambda time: complex_baseband(time).real,
                    "bbq": lambda time: -complex_baseband(time).imag,
                }))
                self.assertAlmostEqual(figures["irr_db"], 35.0, delta=0.05)

    def test_mixing_sense(self):
        # RF times an I LO and a Q LO that lags it by 92 degrees at 1.05 of its
        # amplitude, the LO products removed by a mean over one LO period
        lo_period = 1 / LO_FREQUENCY
        per_period = 40
        step = lo_period / per_period
        count = int(END / step)
        for above, expected in ((True, closed_form(1.05, 2.0)), (False, -closed_form(1.05, 2.0))):
            with self.subTest(above=above):
                rf_frequency = LO_FREQUENCY + (IF_FREQUENCY if above else -IF_FREQUENCY)
                times, products_i, products_q = [], [], []
                for index in range(count + per_period):
                    time = index * step
                    rf = math.cos(2 * math.pi * rf_frequency * time)
                    angle = 2 * math.pi * LO_FREQUENCY * time
                    times.append(time)
                    products_i.append(rf * math.cos(angle))
                    products_q.append(rf * 1.05 * math.cos(angle - math.radians(92)))
                record = {"time": [], "bbi": [], "bbq": []}
                sum_i, sum_q = sum(products_i[:per_period]), sum(products_q[:per_period])
                for index in range(count):
                    record["time"].append(times[index] + lo_period / 2)
                    record["bbi"].append(sum_i / per_period)
                    record["bbq"].append(sum_q / per_period)
                    sum_i += products_i[index + per_period] - products_i[index]
                    sum_q += products_q[index + per_period] - products_q[index]
                result = iq.measure(record, LO_FREQUENCY, OFFSET_START, DEFAULTS.offset_periods, IF_START, IF_FREQUENCY, DEFAULTS.rf_dbm)
                self.assertAlmostEqual(result["irr"], expected, delta=0.05)

    def test_offsets(self):
        for offsets in ((0.012, -0.007), (-0.031, 0.004)):
            with self.subTest(offsets=offsets):
                figures = measure(build_record(pair(1.0, 0.8, offsets=offsets)))
                self.assertAlmostEqual(figures["offset_i_mv"], offsets[0] * 1e3, delta=0.01)
                self.assertAlmostEqual(figures["offset_q_mv"], offsets[1] * 1e3, delta=0.01)
                self.assertAlmostEqual(figures["irr_db"], closed_form(1.0, 0.8), delta=0.05)


class Records(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "iq.dat")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments, environment=None):
        completed = subprocess.run(
            [sys.executable, str(SCRIPT), *arguments],
            capture_output=True, text=True, env=environment, timeout=60,
        )
        return completed.returncode, completed.stdout, completed.stderr

    def write(self, columns=None, end=END):
        write_record(self.path, build_record(columns or pair(1.02, 1.0, offsets=(0.01, -0.02)), end))

    def edit_line(self, number, change):
        with open(self.path) as handle:
            lines = handle.readlines()
        lines[number] = change(lines[number])
        with open(self.path, "w") as handle:
            handle.writelines(lines)

    def assert_fails(self, *arguments, environment=None):
        code, output, errors = self.run_script(*arguments, environment=environment)
        self.assertNotEqual(code, 0)
        self.assertEqual(output.strip(), "")
        self.assertTrue(errors.strip())
        return errors

    def test_signoff_folder(self):
        self.write()
        code, output, errors = self.run_script(environment=dict(os.environ, SIGNOFF_DIR=self.folder.name))
        self.assertEqual(code, 0, errors)
        figures = parse_figures(output)
        self.assertEqual(set(figures), {
            "offset_i_mv", "offset_q_mv", "gain_i_db", "gain_q_db", "gain_error_db", "phase_error_deg", "irr_db",
        })
        self.assertAlmostEqual(figures["offset_i_mv"], 10, delta=0.01)
        self.assertAlmostEqual(figures["offset_q_mv"], -20, delta=0.01)
        self.assertAlmostEqual(figures["irr_db"], closed_form(1.02, 1.0), delta=0.05)

    def test_lagging_printed(self):
        self.write(pair(1.0, 180.5))
        code, output, errors = self.run_script(self.path)
        self.assertEqual(code, 0, errors)
        self.assertLess(parse_figures(output)["irr_db"], -40)

    def test_missing_file(self):
        self.assert_fails(os.path.join(self.folder.name, "absent.dat"))

    def test_no_folder(self):
        environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        self.assert_fails(environment=environment)

    def test_missing_column(self):
        columns = pair(1.0, 1.0)
        del columns["bbq"]
        self.write(columns)
        self.assertIn("bbq", self.assert_fails(self.path))

    def test_garbled_row(self):
        self.write()
        self.edit_line(5000, lambda line: line.replace("e", "x", 1))
        self.assert_fails(self.path)

    def test_wrong_field_count(self):
        self.write()
        self.edit_line(7000, lambda line: " ".join(line.split()[:-1]) + "\n")
        self.assert_fails(self.path)

    def test_not_finite(self):
        self.write()
        self.edit_line(9000, lambda line: " ".join(line.split()[:-1] + ["nan"]) + "\n")
        self.assertIn("not finite", self.assert_fails(self.path))

    def test_short_record(self):
        self.write(end=IF_START + 50e-9)
        self.assertIn("IF window", self.assert_fails(self.path))

    def test_header_only(self):
        with open(self.path, "w") as handle:
            handle.write("time bbi bbq\n")
        self.assert_fails(self.path)

    def test_window_before_record(self):
        self.write()
        self.assertIn("offset window", self.assert_fails(self.path, "--offset-start=-1e-9"))

    def test_windows_overlap(self):
        self.write()
        self.assert_fails(self.path, "--offset-periods", str(int((IF_START - OFFSET_START) * LO_FREQUENCY) + 5))

    def test_no_tone(self):
        self.write({"bbi": lambda time: 0.0, "bbq": channel(0.02, 90.0)})
        self.assertIn("bbi", self.assert_fails(self.path))


class WakeSense(unittest.TestCase):
    RELEASE = 1.25e-9
    BIAS_ENABLE = RELEASE + 93.5e-9
    READY = RELEASE + 406e-9
    WAKE_END = 510e-9
    WAKE_STEP = 20e-12

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "iq_wakeup.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lead_deg, late_tail=None, drop=()):
        vdd = 1.8
        omega = 2 * math.pi * IF_FREQUENCY

        def edge(moment, rising):
            def level(time):
                fraction = min(max((time - moment) / 100e-12 + 0.5, 0.0), 1.0)
                return vdd * (fraction if rising else 1 - fraction)
            return level

        def settle(level, start, tau):
            wobble = lo_ripple(0.02 * level, 0.4)
            return lambda time: wobble(time) + (0.0 if time < start else level * (1 - math.exp(-(time - start) / tau)))

        columns = {
            "pd": edge(self.RELEASE, rising=False),
            "en_bias": edge(self.BIAS_ENABLE, rising=True),
            "ready": edge(self.READY, rising=True),
            "bbi": lambda time: 0.02 * math.cos(omega * time + 0.3),
            "bbq": lambda time: 0.02 * math.cos(omega * time + 0.3 + math.radians(lead_deg)),
        }
        for index, name in enumerate(iq_wake.SETTLING):
            columns[name] = settle(0.3 + 0.05 * index, self.BIAS_ENABLE, 15e-9)
        if late_tail:
            # settles 440 ns after the release, well inside the record
            columns[late_tail] = settle(0.5, self.RELEASE + 440e-9 - 5e-9 * math.log(50), 5e-9)
        times = [index * self.WAKE_STEP for index in range(int(round(self.WAKE_END / self.WAKE_STEP)) + 1)]
        record = {"time": times}
        for name, function in columns.items():
            if name not in drop:
                record[name] = [function(time) for time in times]
        write_record(self.path, record)

    def run_script(self):
        completed = subprocess.run(
            [sys.executable, str(WAKE_SCRIPT), self.path, "--vdd", "1.8"],
            capture_output=True, text=True, timeout=60,
        )
        return completed.returncode, completed.stdout, completed.stderr

    def test_q_leading(self):
        for lead_deg in (90.0, 60.0, 125.0):
            with self.subTest(lead_deg=lead_deg):
                self.write(lead_deg)
                code, output, errors = self.run_script()
                self.assertEqual(code, 0, errors)
                figures = parse_figures(output)
                self.assertAlmostEqual(figures["q_lead_deg"], lead_deg, delta=0.05)
                self.assertAlmostEqual(figures["wake_ns"], 406, delta=0.01)
                self.assertAlmostEqual(figures["settle_bias_ns"], 15 * math.log(50), delta=0.5)

    def test_q_lagging(self):
        for lead_deg in (-90.0, 180.0, 140.0):
            with self.subTest(lead_deg=lead_deg):
                self.write(lead_deg)
                code, output, errors = self.run_script()
                self.assertNotEqual(code, 0)
                self.assertNotIn("wake_ns", output)
                self.assertIn("wanted sideband", errors)

    def test_settling_after_ready(self):
        self.write(90.0, late_tail="tail_latch_q")
        code, output, errors = self.run_script()
        self.assertEqual(code, 0, errors)
        figures = parse_figures(output)
        self.assertNotIn("wake_ns", figures)
        self.assertIn("wake_ns not given: tail_latch_q settles", output)
        self.assertLess(figures["ready_margin_ns"], -30)

    def test_missing_channel(self):
        self.write(90.0, drop=("bbq",))
        code, output, errors = self.run_script()
        self.assertNotEqual(code, 0)
        self.assertEqual(output.strip(), "")
        self.assertIn("bbq", errors)


def seconds(text):
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}.get(text[-1], 1)
    return float(text[:-1] if scale != 1 else text) * scale


class ConversionDeck(unittest.TestCase):
    def test_windows_match_deck(self):
        deck = DECK.read_text()

        def value(pattern):
            found = re.search(pattern, deck, re.MULTILINE)
            self.assertIsNotNone(found, pattern)
            return seconds(found.group(1))

        self.assertAlmostEqual(value(r"\bflo=(\S+)"), LO_FREQUENCY, delta=1)
        self.assertAlmostEqual(value(r"\bfif=(\S+)"), IF_FREQUENCY, delta=1)
        self.assertAlmostEqual(value(r"\bprf=(\S+)"), DEFAULTS.rf_dbm, delta=1e-9)
        tone_start = value(r"\bton=(\S+)")
        stop = value(r"^\.tran \S+ (\S+)")

        # the sin source's delay starts the tone at a zero crossing
        self.assertRegex(deck, r"(?m)^Vrf \S+ \S+ sin\(0 \S+ \S+ \{ton\}\)")
        self.assertGreaterEqual(tone_start, OFFSET_STOP)
        self.assertLessEqual(tone_start, IF_START)
        self.assertLessEqual(IF_START + 1 / IF_FREQUENCY, stop)


class WakeDeck(unittest.TestCase):
    def test_windows_after_ready(self):
        deck = WAKE_DECK.read_text()

        def value(pattern):
            found = re.search(pattern, deck, re.MULTILINE)
            self.assertIsNotNone(found, pattern)
            return seconds(found.group(1))

        clock_period = value(r"tclk=(\S+)")
        if_period = 1 / value(r"\bfif=(\S+)")
        first_edge = value(r"^Vclk \S+ \S+ pulse\(\S+ \S+ (\S+)")
        release = value(r"^Vpd \S+ \S+ pulse\(\S+ \S+ (\S+)")
        stop = value(r"^\.tran \S+ (\S+)")
        ready_delay = int(re.search(r"READY_DELAY\s*=\s*(\d+)", SEQUENCER.read_text()).group(1))
        windows = set(re.findall(r"^meas tran \S+ avg \S+ from=(\S+) to=(\S+)", deck, re.MULTILINE))
        defaults = iq_wake.parse_arguments([])

        self.assertAlmostEqual(release - first_edge, 1e-9, delta=1e-12)

        # the phase of Q is taken over the same IF period as the currents
        ready_edge = first_edge + (ready_delay + 3) * clock_period
        self.assertEqual(len(windows), 1)
        start, end = (seconds(text) for text in windows.pop())
        self.assertAlmostEqual(end - start, if_period, delta=1e-12)
        self.assertAlmostEqual(defaults.if_start, start, delta=1e-12)
        self.assertAlmostEqual(1 / defaults.if_frequency, if_period, delta=1e-12)
        self.assertGreaterEqual(start, ready_edge + 2e-9)
        self.assertLessEqual(end, stop)


if __name__ == "__main__":
    unittest.main()
