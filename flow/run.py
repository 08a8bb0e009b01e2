#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import coremodel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
BASE = "sky130hd/crucal_sar/base"
RESULTS = WORK / "results" / BASE
REPORTS = WORK / "reports" / BASE
LOGS = WORK / "logs" / BASE
LIBS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": LIBS / "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": LIBS / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TYPICAL = LIBS / "sky130_fd_sc_hd__tt_025C_1v80.lib"

STA_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 3 > {out}/timing_{corner}.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 >> {out}/timing_{corner}.rpt
report_check_types -violators >> {out}/timing_{corner}.rpt
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    env = dict(os.environ, NUM_CORES="2", TMPDIR="/tmp")
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}"]
    start = time.monotonic()
    before = os.times()
    with open(WORK / "flow.log", "w") as log:
        code = subprocess.run(command, cwd=WORK, env=env, stdout=log,
                              stderr=subprocess.STDOUT).returncode
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    print(f"flow run: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU")
    if code != 0:
        fail(f"make exited with {code}, see {WORK / 'flow.log'}")


def need(path):
    if not path.is_file() or path.stat().st_size == 0:
        fail(f"missing {path}")
    return path


# ROUTING VIOLATIONS
def metric(name, key):
    data = json.loads(need(LOGS / name).read_text())
    if key not in data:
        fail(f"{key} not in {name}")
    return int(data[key])


def violations():
    drc = metric("5_2_route.json", "detailedroute__route__drc_errors")
    report = REPORTS / "5_route_drc.rpt"
    if report.is_file():
        markers = len(re.findall(r"^\s*violation type", report.read_text(), re.M))
        if markers != drc:
            fail(f"{report.name} holds {markers} markers, the route metrics {drc}")
    antenna = metric("5_2_route.json", "detailedroute__antenna__violating__nets")
    print(f"detailed-route DRC markers: {drc}, antenna nets: {antenna}")
    return drc + antenna


# SLACK AT EACH CORNER ALONE
def slack(corner, lib):
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        lib=need(lib), odb=need(RESULTS / "6_final.odb"), sdc=need(FLOW / "constraint.sdc"),
        spef=need(RESULTS / "6_final.spef"), out=WORK, corner=corner))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=WORK, capture_output=True, text=True)
    (WORK / f"sta_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\[?ERROR", result.stdout, re.M):
        fail(f"timing at {corner} failed, see {WORK / f'sta_{corner}.log'}")
    figures = dict(re.findall(r"^(setup_slack|hold_slack) (-?[0-9.]+)$", result.stdout, re.M))
    if len(figures) != 2:
        fail(f"no slack in {WORK / f'sta_{corner}.log'}")
    print(f"{corner}: setup {figures['setup_slack']} ns, hold {figures['hold_slack']} ns")
    return float(figures["setup_slack"]), float(figures["hold_slack"])


# POWER
# report_power at the slow corner with the flow's default activity.
def power():
    text = need(REPORTS / "6_finish.rpt").read_text()
    section = re.search(r"finish report_power.*?^Corner: slow$.*?^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                        text, re.M | re.S)
    if not section:
        fail("no slow-corner report_power in 6_finish.rpt")
    return float(section.group(4)) * 1e6


# POWER FROM A CONVERSION RECORD
# 256 conversions of a sine near full scale in the model bench, with NMC_SUM preloaded,
# give the logic's own activity; report_power then reads it at the typical corner.
POWER_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
read_vcd -scope crucal_tb/sar {vcd}
report_power
"""


def activity_power():
    vcd = WORK / "conversions.vcd"
    try:
        binary = coremodel.build(WORK)
    except RuntimeError as error:
        fail(str(error)[-500:])
    run = subprocess.run(["vvp", "-n", str(binary), f"+params={ROOT / 'model/crucal_tt.params'}",
                          "+cal=0", "+nmc=48", "+mode=sine", "+amp=1.6", "+freq=995605.46875",
                          "+points=256", f"+out={WORK / 'conversions.codes'}", f"+vcd={vcd}"],
                         cwd=WORK, capture_output=True, text=True)
    if run.returncode != 0 or "conversions = 256" not in run.stdout:
        fail("model run for the activity failed: " + (run.stdout + run.stderr)[-500:])
    script = WORK / "power.tcl"
    script.write_text(POWER_SCRIPT.format(
        lib=need(TYPICAL), odb=need(RESULTS / "6_final.odb"), sdc=need(FLOW / "constraint.sdc"),
        spef=need(RESULTS / "6_final.spef"), vcd=need(vcd)))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=WORK, capture_output=True, text=True)
    (WORK / "power.log").write_text(result.stdout + result.stderr)
    return power_total(result.stdout, "the activity run")


def power_total(text, where):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M)
    if result_failed(text) or not match:
        fail(f"no report_power total in {where}")
    return float(match.group(1)) * 1e6


def result_failed(text):
    return bool(re.search(r"^\[?ERROR", text, re.M))


def main():
    if "--report" not in sys.argv:
        run_flow()
    count = violations()
    slacks = [slack(corner, lib) for corner, lib in CORNERS.items()]
    logic_power = power()
    recorded_power = activity_power()
    print(f"violations = {count}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.3f}")
    print("logic power: slow corner (ss, 1.60 V, -40 C), default activity of the flow")
    print(f"logic_power_uw = {logic_power:.2f}")
    print("logic power from 256 recorded conversions: tt, 1.80 V, 25 C")
    print(f"logic_power_conv_uw = {recorded_power:.2f}")


if __name__ == "__main__":
    main()
