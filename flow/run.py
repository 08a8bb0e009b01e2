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
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
LIBS = KIT / "lib"
CELL_MODELS = [KIT / "verilog/primitives.v", KIT / "verilog/sky130_fd_sc_hd.v"]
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
    if not report.is_file():
        fail(f"missing {report}")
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


# GATE-LEVEL ACTIVITY
# The model bench drives the routed netlist with the kit's cell models, and the RTL
# with the same stimulus. Flops switch 1 ns after their clock (UNIT_DELAY) and every
# other cell at once, so a gated clock never races the data that it launches.
PARAMS = ROOT / "model/crucal_tt.params"
POINTS = 256
SINE_CYCLES = 127                 # prime, so every conversion is a new phase
SINE_LEVEL = 10 ** (-1 / 20)      # -1 dBFS
GATE_DEFINES = ["-DGATE_LEVEL", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


def stimuli(vdda):
    frequency = SINE_CYCLES / POINTS * coremodel.SAMPLE_RATE
    sine = {"mode": "sine", "amp": f"{SINE_LEVEL * vdda:.9g}", "freq": f"{frequency:.9g}"}
    return {
        "conversion": dict(sine, cal=0, nmc=48, points=POINTS),
        "calibration": dict(sine, cal=1, points=1),
    }


def params_vdda(text):
    match = re.search(r"^vdda\s+([0-9.eE+-]+)\s*$", text, re.M)
    if not match:
        fail("no vdda in the model parameters")
    return float(match.group(1))


def build_gate_level():
    binary = WORK / "gate_tb.vvp"
    sources = [str(ROOT / source) for source in coremodel.MODEL_SOURCES if source.startswith("model/")]
    sources += [str(need(RESULTS / "6_final.v"))] + [str(need(model)) for model in CELL_MODELS]
    result = subprocess.run(["iverilog", "-g2012", *GATE_DEFINES, "-o", str(binary)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        fail("gate-level build failed: " + (result.stdout + result.stderr)[-500:])
    return binary


def simulate(binary, name, settings, vcd=None):
    outputs = WORK / f"{name}.outputs"
    args = ["vvp", "-n", str(binary), f"+params={PARAMS}", f"+outputs={outputs}"]
    args += [f"+{key}={value}" for key, value in settings.items()]
    if vcd:
        args.append(f"+vcd={vcd}")
    run = subprocess.run(args, cwd=WORK, capture_output=True, text=True)
    (WORK / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or f"conversions = {settings['points']}" not in run.stdout:
        fail(f"{name} run failed: " + (run.stdout + run.stderr)[-500:])
    return need(outputs).read_text()


def differences(rtl, gate):
    """Lines of the output records that differ, after the RTL's reset lines with x."""
    rtl_lines, gate_lines = rtl.splitlines(), gate.splitlines()
    if not rtl_lines or not gate_lines:
        fail("empty output record")
    first = next((i for i, line in enumerate(rtl_lines) if "x" not in line.split(maxsplit=1)[-1]), None)
    if first is None:
        fail("the RTL record never leaves x")
    count = abs(len(rtl_lines) - len(gate_lines))
    count += sum(a != b for a, b in zip(rtl_lines[first:], gate_lines[first:]))
    return count


# POWER
# report_power at the typical corner with the activity of every net from the gate-level run.
POWER_SCRIPT = """\
read_liberty {lib}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
read_vcd -scope crucal_tb/sar {vcd}
report_activity_annotation -report_unannotated
report_power -digits 4
"""

GROUPS = {"Sequential": "register", "Combinational": "combinational", "Clock": "clock", "Total": "total"}


def power_groups(text, where):
    """Register, combinational, clock and total power in uW from a report_power printout."""
    if result_failed(text):
        fail(f"report_power failed in {where}")
    parts = {}
    for group, name in GROUPS.items():
        match = re.search(rf"^{group}\s+\S+\s+\S+\s+\S+\s+([0-9.eE+-]+)", text, re.M)
        if not match:
            fail(f"no {group} row in {where}")
        parts[name] = float(match.group(1)) * 1e6
    return parts


# The antenna diodes that the router adds have no model output to dump. They sit on nets
# whose drivers carry the activity, so they are the only pins allowed without it.
def unannotated(text, where):
    """Pins without activity, other than antenna diodes."""
    match = re.search(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if not match or not re.search(r"^vcd\s+\d+\s*$", text, re.M):
        fail(f"no activity annotation in {where}")
    listed = re.search(r"^Unannotated pins:\n((?:\s+\S+\n)*)", text, re.M)
    pins = listed.group(1).split() if listed else []
    if len(pins) != int(match.group(1)):
        fail(f"unannotated pins not listed in {where}")
    return [pin for pin in pins if not pin.endswith("/DIODE")]


def power_of(vcd, name):
    script = WORK / f"power_{name}.tcl"
    script.write_text(POWER_SCRIPT.format(
        lib=need(TYPICAL), odb=need(RESULTS / "6_final.odb"), sdc=need(FLOW / "constraint.sdc"),
        spef=need(RESULTS / "6_final.spef"), vcd=need(vcd)))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=WORK, capture_output=True, text=True)
    (WORK / f"power_{name}.log").write_text(result.stdout + result.stderr)
    where = f"power_{name}.log"
    missing = unannotated(result.stdout, where)
    if missing:
        fail(f"{len(missing)} pins without activity in {where}, first {missing[0]}")
    return power_groups(result.stdout, where)


def activity_power():
    before = os.times()
    try:
        rtl_binary = coremodel.build(WORK)
    except RuntimeError as error:
        fail(str(error)[-500:])
    gate_binary = build_gate_level()
    results = {}
    for name, settings in stimuli(params_vdda(need(PARAMS).read_text())).items():
        rtl = simulate(rtl_binary, f"rtl_{name}", settings)
        vcd = WORK / f"gate_{name}.vcd"
        gate = simulate(gate_binary, f"gate_{name}", settings, vcd)
        results[name] = (differences(rtl, gate), power_of(vcd, name))
    after = os.times()
    cpu = (after.children_user - before.children_user
           + after.children_system - before.children_system)
    print(f"gate-level runs and power: {cpu:.0f} s CPU")
    return results


def result_failed(text):
    return bool(re.search(r"^\[?ERROR", text, re.M))


def main():
    if "--report" not in sys.argv:
        run_flow()
    count = violations()
    slacks = [slack(corner, lib) for corner, lib in CORNERS.items()]
    activity = activity_power()
    print(f"violations = {count}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.3f}")
    print("logic power: tt, 1.80 V, 25 C, activity of every net from a gate-level run of the routed netlist")
    for name, (mismatch, parts) in activity.items():
        print(f"gate-level {name}: {mismatch} output lines differ from the RTL")
    for name, figure in (("conversion", "logic_power"), ("calibration", "logic_power_cal")):
        parts = activity[name][1]
        print(f"{figure}_uw = {parts['total']:.2f}")
        for part in ("clock", "register", "combinational"):
            print(f"{figure}_{part}_uw = {parts[part]:.2f}")
    if any(mismatch for mismatch, _ in activity.values()):
        fail("the gate-level netlist and the RTL differ")


if __name__ == "__main__":
    main()
