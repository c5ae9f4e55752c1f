import glob
import os
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from gilt_radix import flow_report  # noqa: E402

WORK = os.path.join(ROOT, "build", "flow")
LOG = os.path.join(ROOT, "build", "logic_flow.log")
TAIL = 40


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    """Run flow/run.sh into its log, and return its wall and CPU seconds."""
    os.makedirs(os.path.dirname(LOG), exist_ok=True)
    start = time.monotonic()
    # The flow's own output stays in the log, because lines such as 'Number of violations = 0'
    # would read as figures.
    with open(LOG, "w") as log:
        run = subprocess.run([os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT,
                             stdout=log, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode:
        with open(LOG) as log:
            sys.stderr.writelines(log.readlines()[-TAIL:])
        fail(f"the flow stopped with exit code {run.returncode}, log in {LOG}")
    return wall, usage.ru_utime + usage.ru_stime


def report_file(name):
    paths = glob.glob(os.path.join(WORK, "reports", "sky130hd", "*", "base", name))
    if len(paths) != 1:
        fail(f"expected one {name} under {WORK}, found {len(paths)}")
    with open(paths[0]) as handle:
        return handle.read()


def main():
    wall, cpu = run_flow()
    try:
        figures = flow_report.figures(report_file("7_corners.rpt"), report_file("5_route_drc.rpt"))
    except flow_report.FlowReportError as error:
        fail(str(error))

    print(f"violations = {figures.violations}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.3f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.3f}")
    print(f"power_mw = {figures.power_mw:.4g}")
    print(f"power_down_mw = {figures.power_down_mw:.4g}")
    print(f"cells = {figures.cells}")
    print(f"area_um2 = {figures.area_um2:.0f}")
    print("note: power_mw and power_down_mw are from report_power at tt, 25 C and 1.8 V, p1 at "
          "4 MHz, with the switching activity of the routed netlist in Icarus: 200 normal frames "
          "of random decisions after the measurement, and 200 frames' time in power-down")
    print(f"note: the flow took {wall:.0f} s wall and {cpu:.0f} s CPU")


if __name__ == "__main__":
    main()
