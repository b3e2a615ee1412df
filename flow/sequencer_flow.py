#!/usr/bin/env python3
"""Runs hc_sequencer and hc_sleepctl through the kit's stock OpenROAD flow and prints their timing."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
sys.dont_write_bytecode = True
import routed_spice  # noqa: E402

PLATFORM = "ihp-sg13g2"
CONTROLS = ["precharge_b", "wl_en", "write_en", "sense_en"]


class Design:
    def __init__(self, name, config, registers, inputs, post_cts=""):
        self.name = name
        self.config = config
        self.registers = registers
        self.inputs = inputs
        self.post_cts = post_cts


# wl_en's rise at step 1 opens the wordline. At the smallest size of its
# driver that rise came 0.04 ns later at ss, -20 C, and the bitline split at
# sense_en fell from 498 to 258 mV, so the driver is given the next size and
# kept out of the repair.
WL_EN_DRIVER = """\
set driver [get_cells -of_objects [get_pins -of_objects [get_nets wl_en] -filter "direction == output"]]
if {[regsub {_1$} [get_property $driver ref_name] _2 stronger]} {
    replace_cell $driver $stronger
}
set_dont_touch $driver
"""


# The sequencer: step register 4, command flops 5, address and data 13. The
# kept-supply block: sleep register and reset synchroniser.
SEQUENCER = Design("hc_sequencer", "config.mk", 22, "ce we addr[*] din[*]", WL_EN_DRIVER)
SLEEPCTL = Design("hc_sleepctl", "sleepctl.mk", 3, "sleep ce")
DESIGNS = (SEQUENCER, SLEEPCTL)

TRACKS_TCL = """\
# Metal1 to Metal5 on the cells' own grid
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

PDN_TCL = """\
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VDDPE$}
add_global_connection -net {VDD} -pin_pattern {^VDDCE$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VSSE$}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.2} -pitch {20.16} -offset {5.0}
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
"""

STAGE_TCL = """\
source $::env(PLATFORM_DIR)/setRC.tcl
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_transition 0.08 -clock_path [all_clocks]
"""

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# The SDC is read again once the tree exists so that clocks are propagated
# before the repair, which then sees both corners. The root buffer goes
# first, so CLK reaches the flops through one buffer.
POST_CTS_TCL = """\
remove_buffers [get_cells clkbuf_0_clk]
set ::clock_tree_built 1
read_sdc $::env(HC_SDC_FILE)
{extra}
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
"""


# The routed design at one Liberty, with its extracted wiring
LOAD_TCL = """\
read_liberty {liberty}
read_verilog {results}/6_final.v
link_design {design}
set ::clock_tree_built 1
read_sdc {sdc}
read_spef {results}/6_final.spef
"""

# One corner per session. Paths go to reports in the timing folder and the
# figures the script reads to lines starting with "HC ".
TIMING_TCL = LOAD_TCL + """\

report_checks -path_delay max -group_path_count 20 -format full_clock_expanded -digits 4 > {out}/setup.rpt
report_checks -path_delay min -group_path_count 20 -format full_clock_expanded -digits 4 > {out}/hold.rpt
report_check_types -max_delay -recovery -min_delay -removal -min_pulse_width -min_period -max_slew -max_capacitance -max_fanout -verbose -digits 4 > {out}/checks.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -min_pulse_width -min_period -digits 4
{extra}
foreach pin [all_registers -clock_pins] {{
    puts "HC clock_slew [get_full_name $pin] [get_property $pin slew_max]"
}}
exit
"""

# The sequencer's controls, and clk8 flop to flop: the step register's shift path
SEQUENCER_TCL = """\
foreach port {{{controls}}} {{
    report_checks -to [get_ports $port] -path_delay max -format full -digits 4 > {out}/control_$port.rpt
}}

set data_pins {{}}
foreach pin [all_registers -data_pins -clock clk8] {{
    if {{[get_property $pin lib_pin_name] eq "D"}} {{ lappend data_pins $pin }}
}}
report_checks -from [all_registers -clock_pins -clock clk8] -to $data_pins -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format full -digits 4 > {out}/flop_to_flop.rpt

set step_1 [get_pins -of_objects [get_cells {{s[1]$_DFF_P_}}] -filter "direction == input && is_clock"]
report_checks -from $step_1 -rise_to [get_ports precharge_b] -path_delay max -format full -digits 4 > {out}/precharge_release.rpt
report_checks -from $step_1 -rise_to [get_ports wl_en] -path_delay min -format full -digits 4 > {out}/wordline_rise.rpt
"""

# The processor's synchronous inputs into their flops
INPUTS_TCL = """\
foreach delay {{max min}} {{
    report_checks -from [get_ports {{{inputs}}}] -path_delay $delay -format full -digits 4 > {out}/inputs_$delay.rpt
}}
"""

# Clocks toggle twice a period. CLK's delayed copy does the same, the
# synchronous inputs change in half of the CLK cycles, and rst_n and
# sense_step are held.
POWER_TCL = LOAD_TCL + """\
set_power_activity -input_ports {{ce we addr[*] din[*]}} -activity 0.5 -clock clk
set_power_activity -input_ports {{clk_d}} -activity 2.0 -clock clk
set_power_activity -input_ports {{clear_n running sense_step[*]}} -activity 0.0
report_power -digits 6
exit
"""

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return ROOT / "build" / "flow"


def prepare(work, design):
    folder = work / "design" / design.name
    shutil.rmtree(folder, ignore_errors=True)
    for name in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / name / PLATFORM / design.name, ignore_errors=True)
    shutil.rmtree(work / "timing" / design.name, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(ROOT / "flow" / design.config, folder)
    shutil.copy(ROOT / "flow" / f"{design.name}.sdc", folder)
    shutil.copy(ROOT / "rtl" / f"{design.name}.sv", folder)
    (folder / "tracks.tcl").write_text(TRACKS_TCL)
    (folder / "fastroute.tcl").write_text(FASTROUTE_TCL)
    (folder / "pdn.tcl").write_text(PDN_TCL)
    (folder / "stage.tcl").write_text(STAGE_TCL)
    (folder / "post_cts.tcl").write_text(POST_CTS_TCL.format(extra=design.post_cts))
    return folder


def flow_env():
    env = dict(os.environ)
    # Yosys's abc hangs with a dumb terminal and a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env["TERM"] = "xterm"
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env.pop("SDC_FILE", None)
    return env


def run_flow(work, folder, design):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    cores = os.environ.get("NUM_CORES", "2")
    command = ["make", "-f", f"{flow_home}/Makefile",
               f"DESIGN_CONFIG={folder / design.config}",
               f"WORK_HOME={work}", "FLOW_VARIANT=base",
               f"NUM_CORES={cores}", "finish"]
    log = work / f"flow_{design.name}.log"
    start = time.monotonic()
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=work, env=flow_env(),
                                stdout=out, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    print(f"flow: {' '.join(command)}")
    print(f"flow: exit {result.returncode} after {minutes:.1f} min on {cores} cores, log {log}")
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def run_sta(script, log):
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(Error|\[ERROR)", result.stdout + result.stderr, re.M):
        raise FlowError(f"sta failed on {script}, see {log}")
    return result.stdout


def search(pattern, text, what):
    match = re.search(pattern, text, re.M)
    if not match:
        raise FlowError(f"cannot read {what}")
    return match


def path_blocks(text):
    return [block for block in re.split(r"^Startpoint:", text, flags=re.M)[1:] if block.strip()]


def launch_and_arrival(block, what):
    edge = float(search(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock \S+ \((?:rise|fall) edge\)", block, what).group(2))
    network = float(search(rf"^\s*{NUMBER}\s+{NUMBER}\s+clock network delay", block, what).group(2))
    arrival = float(search(rf"^\s*{NUMBER}\s+data arrival time", block, what).group(1))
    return edge, network, arrival


def path_slack(text, what):
    """The slack of the one path in a report."""
    blocks = path_blocks(text)
    if len(blocks) != 1:
        raise FlowError(f"{len(blocks)} paths in the report of {what}, expected one")
    return float(search(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)", blocks[0], f"{what} slack").group(1))


def time_corner(design, corner, liberty, results, sdc, timing):
    out = timing / design.name / corner
    out.mkdir(parents=True)
    script = out / "timing.tcl"
    extra = INPUTS_TCL.format(out=out, inputs=design.inputs)
    if design is SEQUENCER:
        extra += SEQUENCER_TCL.format(out=out, controls=" ".join(CONTROLS))
    script.write_text(TIMING_TCL.format(liberty=liberty, results=results, sdc=sdc, out=out,
                                        design=design.name, extra=extra))
    text = run_sta(script, out / "timing.log")
    what = f"{design.name} {corner}"
    figures = {
        "setup": float(search(rf"^worst slack max {NUMBER}", text, f"{what} setup slack").group(1)),
        "hold": float(search(rf"^worst slack min {NUMBER}", text, f"{what} hold slack").group(1)),
    }
    widths = re.findall(rf"\s{NUMBER} \((?:MET|VIOLATED)\)$", text, re.M)
    if not widths:
        raise FlowError(f"no pulse width check in {what}")
    figures["pulse_width"] = min(float(w) for w in widths)
    slews = re.findall(rf"^HC clock_slew \S+ {NUMBER}$", text, re.M)
    if len(slews) != design.registers:
        raise FlowError(f"{len(slews)} register clock pins in {what}, expected {design.registers}")
    figures["clock_slew"] = max(float(s) for s in slews)
    for delay, name in (("max", "input_setup"), ("min", "input_hold")):
        figures[name] = path_slack((out / f"inputs_{delay}.rpt").read_text(), f"{what} input {delay} path")
    if design is not SEQUENCER:
        return figures

    # precharge_b's release against wl_en's rise, both from the step-1 flop
    release = path_blocks((out / "precharge_release.rpt").read_text())
    rise = path_blocks((out / "wordline_rise.rpt").read_text())
    if len(release) != 1 or len(rise) != 1:
        raise FlowError(f"no step-1 path to precharge_b or wl_en at {corner}")
    edge, _, latest = launch_and_arrival(release[0], "precharge_b release")
    edge_min, _, earliest = launch_and_arrival(rise[0], "wl_en rise")
    figures["precharge_lag"] = (latest - edge) - (earliest - edge_min)

    controls = []
    for port in CONTROLS:
        blocks = path_blocks((out / f"control_{port}.rpt").read_text())
        if len(blocks) != 1:
            raise FlowError(f"no path to {port} at {corner}")
        edge, _, arrival = launch_and_arrival(blocks[0], f"path to {port}")
        controls.append(arrival - edge)
    figures["control_delay"] = max(controls)

    blocks = path_blocks((out / "flop_to_flop.rpt").read_text())
    if not blocks:
        raise FlowError(f"no register-to-register path at {corner}")
    figures["flop_to_flop"] = max(arrival - network for _, network, arrival
                                  in (launch_and_arrival(b, "register path") for b in blocks))
    return figures


def route_violations(work, design):
    report = work / "reports" / PLATFORM / design.name / "base" / "5_route_drc.rpt"
    log = work / "logs" / PLATFORM / design.name / "base" / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError("the detailed-route DRC report or log is missing")
    markers = len(re.findall(r"^\s*violation type", report.read_text(), re.M | re.I))
    # the router ends by reporting the count it wrote to that report
    final = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)", log.read_text(), re.M)
    if not final:
        raise FlowError(f"no violation count in {log}")
    if int(final[-1]) != markers:
        raise FlowError(f"{log} counts {final[-1]} violations, {report} holds {markers}")
    return markers


def power(results, sdc, timing, stdcell):
    out = timing / SEQUENCER.name / "typical"
    out.mkdir(parents=True)
    script = out / "power.tcl"
    liberty = stdcell / "sg13g2_stdcell_typ_1p20V_25C.lib"
    script.write_text(POWER_TCL.format(liberty=liberty, results=results, sdc=sdc, design=SEQUENCER.name))
    text = run_sta(script, out / "power.log")
    total = search(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}", text, "total power")
    return float(total.group(4)) * 1e3


def routed(work, design):
    results = work / "results" / PLATFORM / design.name / "base"
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name} for {design.name}")
    return results


def check_sources(work, design):
    """The flow run in work must have been made from the repository's own sources."""
    folder = work / "design" / design.name
    for name in (design.config, f"{design.name}.sdc"):
        source = ROOT / "flow" / name
        if not (folder / name).is_file() or (folder / name).read_bytes() != source.read_bytes():
            raise FlowError(f"{folder / name} is not the repository's {source.name}; run make sequencer")
    rtl = ROOT / "rtl" / f"{design.name}.sv"
    if not (folder / rtl.name).is_file() or (folder / rtl.name).read_bytes() != rtl.read_bytes():
        raise FlowError(f"{folder / rtl.name} is not the repository's {rtl.name}; run make sequencer")


def build(work, out, design, stdcell, timing_only):
    """Routes one design (or takes the route already in work), times it at both corners and writes its SPICE netlist."""
    if timing_only:
        check_sources(work, design)
    else:
        folder = prepare(work, design)
        run_flow(work, folder, design)
    results = routed(work, design)
    sdc = work / "design" / design.name / f"{design.name}.sdc"
    timing = out / "timing"
    shutil.rmtree(timing / design.name, ignore_errors=True)
    corners = {
        "slow": time_corner(design, "slow", stdcell / "sg13g2_stdcell_slow_1p08V_125C.lib", results, sdc, timing),
        "fast": time_corner(design, "fast", stdcell / "sg13g2_stdcell_fast_1p32V_m40C.lib", results, sdc, timing),
    }
    text, cells, wires = routed_spice.convert(
        results / "6_final.v", results / "6_final.spef", top=design.name,
        source=f"the flow's 6_final.v and 6_final.spef of {design.name}")
    netlist = out / f"{design.name}_routed.sp"
    netlist.write_text(text)
    print(f"sequencerflow: {cells} cells and {wires} wire capacitors in {netlist}")
    if timing_only:
        used = ROOT / "build" / "sequencer" / f"{design.name}_routed.sp"
        if not used.is_file() or used.read_text() != text:
            raise FlowError(f"{used} is not the netlist of the route in {work}; run make sequencer")
    return results, sdc, corners


def main(argv):
    # With --timing-only the route that make built in build/flow is timed
    # again, and the benches' netlists are checked against it, so the design
    # that is timed is the one that the benches simulate.
    timing_only = argv[1:] == ["--timing-only"]
    if argv[1:] and not timing_only:
        print(f"sequencerflow: unknown arguments {argv[1:]}", file=sys.stderr)
        return 2
    out = work_folder()
    work = ROOT / "build" / "flow" if timing_only else out
    out.mkdir(parents=True, exist_ok=True)
    stdcell = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    try:
        built = {design.name: build(work, out, design, stdcell, timing_only) for design in DESIGNS}
        results, sdc, sequencer = built[SEQUENCER.name]
        _, _, sleepctl = built[SLEEPCTL.name]
        corners = [*sequencer.values(), *sleepctl.values()]
        figures = {
            "setup_slack_ns": min(c["setup"] for c in corners),
            "hold_slack_ns": min(c["hold"] for c in corners),
            "pulse_width_slack_ns": min(c["pulse_width"] for c in corners),
            "route_violations": sum(route_violations(work, design) for design in DESIGNS),
            "control_delay_ns": sequencer["slow"]["control_delay"],
            "clock_slew_ns": max(c["clock_slew"] for c in (sequencer["slow"], sleepctl["slow"])),
            "flop_to_flop_ns": sequencer["slow"]["flop_to_flop"],
            "sleepctl_setup_slack_ns": min(c["setup"] for c in sleepctl.values()),
            "sleepctl_hold_slack_ns": min(c["hold"] for c in sleepctl.values()),
            "input_setup_slack_slow_ns": min(c["slow"]["input_setup"] for c in (sequencer, sleepctl)),
            "input_setup_slack_fast_ns": min(c["fast"]["input_setup"] for c in (sequencer, sleepctl)),
            "input_hold_slack_slow_ns": min(c["slow"]["input_hold"] for c in (sequencer, sleepctl)),
            "input_hold_slack_fast_ns": min(c["fast"]["input_hold"] for c in (sequencer, sleepctl)),
            "precharge_lag_slow_ns": sequencer["slow"]["precharge_lag"],
            "precharge_lag_fast_ns": sequencer["fast"]["precharge_lag"],
            "power_mw": power(results, sdc, out / "timing", stdcell),
        }
    except (FlowError, routed_spice.NetlistError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sequencerflow: {error}", file=sys.stderr)
        return 1
    # signoff files each line under this bench's name itself
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
