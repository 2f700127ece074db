import argparse
import re
import sys

CORNERS = ("slow", "fast")
SETUP_CHECKS = ("setup", "recovery")
HOLD_CHECKS = ("hold", "removal")
DERATES = {"early": 0.95, "late": 1.05}

DRC_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ANTENNA_LINE = re.compile(r"\[INFO ANT-000([12])\] Found (\d+) (pin|net) violations\.?\s*$")
SLACK_LINE = re.compile(r"^slack (\w+) (\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)\s*$")
DERATE_LINE = re.compile(r"^set_timing_derate -(early|late) (\d+(?:\.\d+)?)\s*$")
RTLIL_ATTRIBUTE = re.compile(r'^\s*attribute \\fsm_encoding "([^"]*)"\s*$')
FLOP_INSTANCE = re.compile(r"^\s*(sg13g2_s?df\w+)\s+(\S+)\s*\((.*?)\);", re.M | re.S)
FLOP_OUTPUT = re.compile(r"\.Q\(\s*\\?([A-Za-z_][\w$]*)(?:\[(\d+)\])?\s*\)")
YOSYS_FSM_PASS = "Executing FSM_RECODE pass"
YOSYS_FSM_FOUND = ("Found FSM state register", "Extracting FSM", "Recoding FSM")


class FigureError(Exception):
    pass


# ROUTING
def route_violations(log):
    """Last detailed-routing DRC count plus the last antenna count by net."""
    drc = [int(m.group(1)) for m in map(DRC_LINE.search, log.splitlines()) if m]
    if not drc:
        raise FigureError("route log: no DRT-0199 Number of violations line")
    antenna = {}
    for line in log.splitlines():
        if "ANT-000" in line:
            m = ANTENNA_LINE.search(line)
            if not m:
                raise FigureError(f"route log: unparsed antenna line: {line.strip()}")
            antenna[m.group(3)] = int(m.group(2))
    for kind in ("net", "pin"):
        if kind not in antenna:
            raise FigureError(f"route log: no antenna {kind} violations line (ANT-0001/ANT-0002)")
    return drc[-1] + antenna["net"]


# SLACK
def parse_slacks(text):
    """Slack in ns by (check, corner) from the lines of flow/slack.tcl."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack"):
            continue
        m = SLACK_LINE.match(line)
        if not m:
            raise FigureError(f"slack report: unparsed line: {line.strip()}")
        key = (m.group(1), m.group(2))
        if key in slacks:
            raise FigureError(f"slack report: {key[0]} at {key[1]} given twice")
        slacks[key] = float(m.group(3))
    return slacks


def worst_slack(slacks, checks, corners=CORNERS):
    missing = [f"{check} at {corner}" for check in checks for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FigureError("slack report: no " + ", ".join(missing))
    return min(slacks[(check, corner)] for check in checks for corner in corners)


# DERATE
def check_derate(sdc):
    found = {}
    for line in sdc.splitlines():
        if line.startswith("set_timing_derate"):
            m = DERATE_LINE.match(line.strip())
            if not m:
                raise FigureError(f"SDC: unparsed derate: {line.strip()}")
            found[m.group(1)] = float(m.group(2))
    for edge, value in DERATES.items():
        if edge not in found:
            raise FigureError(f"SDC: no set_timing_derate -{edge}")
        if abs(found[edge] - value) > 1e-9:
            raise FigureError(f"SDC: derate -{edge} is {found[edge]}, not {value}")


# STATE REGISTER
def rtlil_encoding(rtlil, wire, width):
    """fsm_encoding of the wire in the RTLIL that the front end wrote."""
    attributes = []
    for line in rtlil.splitlines():
        m = RTLIL_ATTRIBUTE.match(line)
        if m:
            attributes.append(m.group(1))
            continue
        if line.strip().startswith("attribute"):
            continue
        words = line.split()
        if len(words) >= 2 and words[0] == "wire" and words[-1] == "\\" + wire:
            bits = int(words[words.index("width") + 1]) if "width" in words else 1
            if bits != width:
                raise FigureError(f"RTLIL: {wire} is {bits} bits wide, not {width}")
            if not attributes:
                raise FigureError(f"RTLIL: {wire} has no fsm_encoding attribute")
            return attributes[-1]
        attributes = []
    raise FigureError(f"RTLIL: no wire {wire}")


def state_flops(netlist, wire):
    """Bits of the wire that flops drive, each with the number of flops on it."""
    bits = {}
    for m in FLOP_INSTANCE.finditer(netlist):
        q = FLOP_OUTPUT.search(m.group(3))
        if q and q.group(1) == wire:
            bit = int(q.group(2) or 0)
            bits[bit] = bits.get(bit, 0) + 1
    return bits


def check_state_register(rtlil, log, netlist, wire="state", width=3):
    encoding = rtlil_encoding(rtlil, wire, width)
    if encoding != "none":
        raise FigureError(f'RTLIL: {wire} has fsm_encoding "{encoding}", not "none"')
    if YOSYS_FSM_PASS not in log:
        raise FigureError("synthesis log: no FSM_RECODE pass")
    for message in YOSYS_FSM_FOUND:
        if message in log:
            raise FigureError(f"synthesis log: {message}")
    if not FLOP_INSTANCE.search(netlist):
        raise FigureError("netlist: no flops")
    bits = state_flops(netlist, wire)
    expected = {bit: 1 for bit in range(width)}
    if bits != expected:
        raise FigureError(f"netlist: {wire} flops on bits {sorted(bits.items())}, not one on each of 0-{width - 1}")


# COMMAND LINE
def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="figures.py")
    commands = parser.add_subparsers(dest="command", required=True)
    fsm = commands.add_parser("fsm")
    fsm.add_argument("--rtlil", required=True)
    fsm.add_argument("--log", required=True)
    fsm.add_argument("--netlist", required=True)
    figures = commands.add_parser("figures")
    figures.add_argument("--route-log", required=True)
    figures.add_argument("--slack", required=True)
    figures.add_argument("--sdc", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "fsm":
            check_state_register(read(args.rtlil), read(args.log), read(args.netlist))
            print("flow: state register kept, three flops, no FSM recoding")
            return 0
        check_derate(read(args.sdc))
        violations = route_violations(read(args.route_log))
        slacks = parse_slacks(read(args.slack))
        setup = worst_slack(slacks, SETUP_CHECKS)
        hold = worst_slack(slacks, HOLD_CHECKS)
    except FigureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
