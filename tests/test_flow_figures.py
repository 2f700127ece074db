import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def run(*argv):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = figures.main(list(argv))
    return status, out.getvalue(), err.getvalue()


class RouteViolations(unittest.TestCase):
    def test_last_drc_count_plus_antenna_nets(self):
        # 40, 6, then 3 DRC violations; 2 antenna nets, 3 antenna pins
        self.assertEqual(figures.route_violations(case("flow_route_known.log")), 5)

    def test_clean_route(self):
        self.assertEqual(figures.route_violations(case("flow_route_clean.log")), 0)

    def test_missing_drc_line_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("flow_route_no_drc.log"))

    def test_missing_antenna_lines_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("flow_route_no_antenna.log"))

    def test_garbled_antenna_line_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.route_violations(case("flow_route_garbled.log"))


class WorstSlack(unittest.TestCase):
    def test_known_worst(self):
        slacks = figures.parse_slacks(case("flow_slack_known.txt"))
        self.assertEqual(figures.worst_slack(slacks, figures.SETUP_CHECKS), 3.5)
        self.assertEqual(figures.worst_slack(slacks, figures.HOLD_CHECKS), -0.021)

    def test_corners_swapped(self):
        slacks = figures.parse_slacks(case("flow_slack_swapped.txt"))
        self.assertEqual(figures.worst_slack(slacks, figures.SETUP_CHECKS), 3.5)
        self.assertEqual(figures.worst_slack(slacks, figures.HOLD_CHECKS), -0.021)

    def test_recovery_and_removal_count(self):
        slacks = figures.parse_slacks(case("flow_slack_recovery_worst.txt"))
        self.assertEqual(figures.worst_slack(slacks, figures.SETUP_CHECKS), 68.7777)
        self.assertEqual(figures.worst_slack(slacks, figures.HOLD_CHECKS), 0.1338)

    def test_missing_corner_fails(self):
        slacks = figures.parse_slacks(case("flow_slack_one_corner.txt"))
        with self.assertRaises(figures.FigureError):
            figures.worst_slack(slacks, figures.SETUP_CHECKS)

    def test_garbled_line_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.parse_slacks(case("flow_slack_garbled.txt"))

    def test_repeated_line_fails(self):
        text = case("flow_slack_known.txt") + "slack setup slow = 9.0\n"
        with self.assertRaises(figures.FigureError):
            figures.parse_slacks(text)


class Derate(unittest.TestCase):
    def test_five_percent(self):
        figures.check_derate(case("flow_derate_known.sdc"))

    def test_missing_late_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_derate(case("flow_derate_no_late.sdc"))

    def test_other_value_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_derate(case("flow_derate_wide.sdc"))


class StateRegister(unittest.TestCase):
    def test_kept(self):
        figures.check_state_register(
            case("flow_state_kept.rtlil"), case("flow_synth_quiet.log"), case("flow_state_kept.v"))

    def test_front_end_without_attribute_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_state_register(
                case("flow_state_auto.rtlil"), case("flow_synth_quiet.log"), case("flow_state_kept.v"))

    def test_recoding_message_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_state_register(
                case("flow_state_kept.rtlil"), case("flow_synth_recoded.log"), case("flow_state_kept.v"))

    def test_log_without_fsm_pass_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_state_register(
                case("flow_state_kept.rtlil"), case("flow_synth_no_fsm.log"), case("flow_state_kept.v"))

    def test_one_hot_netlist_fails(self):
        self.assertEqual(figures.state_flops(case("flow_state_onehot.v"), "state"), {1: 1, 2: 1, 3: 1, 4: 1})
        with self.assertRaises(figures.FigureError):
            figures.check_state_register(
                case("flow_state_kept.rtlil"), case("flow_synth_quiet.log"), case("flow_state_onehot.v"))

    def test_wrong_width_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.check_state_register(
                case("flow_state_kept.rtlil"), case("flow_synth_quiet.log"), case("flow_state_kept.v"), width=4)


class CommandLine(unittest.TestCase):
    def test_three_figures(self):
        status, out, _ = run("figures", "--route-log", str(CASES / "flow_route_clean.log"),
                             "--slack", str(CASES / "flow_slack_swapped.txt"),
                             "--sdc", str(CASES / "flow_derate_known.sdc"))
        self.assertEqual(status, 0)
        self.assertEqual(out.splitlines(),
                         ["violations = 0", "setup_slack_ns = 3.5000", "hold_slack_ns = -0.0210"])

    def test_missing_file_fails(self):
        status, out, err = run("figures", "--route-log", str(CASES / "flow_route_clean.log"),
                               "--slack", str(CASES / "absent_slack.txt"),
                               "--sdc", str(CASES / "flow_derate_known.sdc"))
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("cannot read", err)

    def test_fsm_check_fails_on_one_hot(self):
        status, _, err = run("fsm", "--rtlil", str(CASES / "flow_state_kept.rtlil"),
                             "--log", str(CASES / "flow_synth_quiet.log"),
                             "--netlist", str(CASES / "flow_state_onehot.v"))
        self.assertEqual(status, 1)
        self.assertIn("state flops", err)


if __name__ == "__main__":
    unittest.main()
