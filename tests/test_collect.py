import importlib.util
import unittest
from pathlib import Path

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("collect", HERE.parent / "benches" / "study" / "collect.py")
collect = importlib.util.module_from_spec(spec)
spec.loader.exec_module(collect)


class ReadRun(unittest.TestCase):
    def setUp(self):
        collect.ROOT = HERE / "cases" / "study"

    def test_finished_log_gives_its_figures(self):
        figures = collect.read_run("clocked_f", "typ_1p20V_25C")
        self.assertEqual(figures["clkb_high"], 1.058)
        self.assertEqual(figures["write_need_ps"], 104.1)

    def test_log_cut_short_counts_as_not_run(self):
        self.assertIsNone(collect.read_run("clocked_f", "slow_1p08V_125C"))

    def test_missing_log_counts_as_not_run(self):
        self.assertIsNone(collect.read_run("clocked_z", "typ_1p20V_25C"))

    def test_garbled_number_fails(self):
        with self.assertRaises(ValueError):
            collect.read_run("clocked_f", "slow_1p08V_m40C")


class ShorterWindow(unittest.TestCase):
    def test_the_shorter_of_two_in_either_order(self):
        first = {"window_state": 0, "window_ps": 177.4, "window_next_state": 0, "window_next_ps": 176.9}
        second = {"window_state": 0, "window_ps": 176.9, "window_next_state": 0, "window_next_ps": 177.4}
        self.assertEqual(collect.shorter_window(first)[0], 176.9)
        self.assertEqual(collect.shorter_window(second)[0], 176.9)

    def test_a_window_that_stays_open_is_no_number(self):
        figures = {"window_state": 0, "window_ps": 150.0, "window_next_state": 1}
        self.assertEqual(collect.shorter_window(figures), (None, "stays open"))

    def test_no_window_figures_is_missing(self):
        self.assertEqual(collect.shorter_window({}), (None, "missing"))


if __name__ == "__main__":
    unittest.main()
