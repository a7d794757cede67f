"""Figures of the control logic's OpenROAD flow, read from one run folder of flow/run.sh."""

import json
import re
import sys
from pathlib import Path

TYPICAL_VDD = 1.2
CORNER_VDD = {"slow": 1.08, "fast": 1.32}


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def route_violations(logs, reports):
    """Detailed router's violations after its last pass, and antenna violations."""
    metrics_path = logs / "5_2_route.json"
    metrics = json.loads(read(metrics_path))
    keys = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]
    for key in keys:
        if not isinstance(metrics.get(key), int):
            raise ReportError(f"{metrics_path} has no count {key}")

    # the router's own list must agree with its count
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if listed != metrics[keys[0]]:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the metrics count {metrics[keys[0]]}")
    return metrics[keys[0]] + metrics[keys[1]]


def timing(text):
    """Slack by check and corner, paths from the DEM state to the selects, and the typical power."""
    slack = {}
    for check, corner, value in re.findall(r"^(setup|hold)_slack (\w+) (\S+)$", text, re.M):
        try:
            slack[(check, corner)] = float(value)
        except ValueError:
            raise ReportError(f"unreadable slack {value!r} for {check} at {corner}") from None
    expected = {(check, corner) for check in ("setup", "hold") for corner in CORNER_VDD}
    if set(slack) != expected:
        raise ReportError(f"timing.log has slack for {sorted(slack)}, not for {sorted(expected)}")

    untimed = re.search(r"^untimed_lines (\d+)$", text, re.M)
    if not untimed:
        raise ReportError("timing.log has no count of untimed paths")
    if int(untimed.group(1)):
        raise ReportError(f"the constraints leave {untimed.group(1)} lines of untimed paths (timing.log)")

    dem_paths = re.search(r"^dem_select_paths (\d+)$", text, re.M)
    if not dem_paths:
        raise ReportError("timing.log has no count of paths from the DEM state to the selects")

    power_text = text.split("power typical", 1)
    if len(power_text) != 2:
        raise ReportError("timing.log has no typical power report")
    return slack, int(dem_paths.group(1)), total_power(power_text[1], "typical power in timing.log")


def total_power(text, where):
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", text, re.M)
    if not match:
        raise ReportError(f"no total in the {where}")
    return float(match.group(4))


def flow_power(reports):
    """Total power at each of the flow's corners, from its final report."""
    sections = read(reports / "6_finish.rpt").split("finish report_power", 1)
    if len(sections) != 2:
        raise ReportError("6_finish.rpt has no power report")
    text = sections[1]
    power = {}
    for corner in CORNER_VDD:
        part = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |\Z)", text, re.M | re.S)
        if not part:
            raise ReportError(f"6_finish.rpt has no power report at {corner}")
        power[corner] = total_power(part.group(1), f"{corner} power of 6_finish.rpt")
    return power


def main(work):
    work = Path(work)
    logs = work / "logs/ihp-sg13g2/lr_control/base"
    reports = work / "reports/ihp-sg13g2/lr_control/base"

    violations = route_violations(logs, reports)
    slack, dem_paths, typical_power = timing(read(work / "timing.log"))
    corner_power = flow_power(reports)

    print(f"route_violations = {violations}")
    for (check, corner), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.4f}")
    print(f"worst_slack_ns = {min(slack.values()):.4f}")
    print(f"dem_select_paths = {dem_paths}")
    print(f"logic_supply_ua = {1e6 * typical_power / TYPICAL_VDD:.3f}")
    for corner, vdd in CORNER_VDD.items():
        print(f"logic_supply_{corner}_ua = {1e6 * corner_power[corner] / vdd:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m lector_rail.flow RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (ReportError, ValueError) as error:
        sys.exit(f"flow: {error}")
