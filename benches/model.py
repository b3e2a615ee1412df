#!/usr/bin/env python3
"""model: the real-number model's parameters from block runs at the corner, then the model behind the sequencer RTL."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError
from measure import model_params
from measure.report import emit, fail
from measure.waveform import crossing, worst
from measure.wrdata import read_vectors, require

# CLK to the sequencer's clk_d input, the cell that hc_sram places
DELAY_CELL = "sg13g2_dlygate4sd2_1"

SEQUENCER = ROOT / "build/sequencer/hc_sequencer_routed.sp"
SLEEPCTL = ROOT / "build/sequencer/hc_sleepctl_routed.sp"
BENCHES = ROOT / "benches"
MACRO = ROOT / "spice/hc_sram.sp"
MACRO_SPICE = [ROOT / "spice/hc_rowdec.sp"]
RTL = [ROOT / "rtl/hc_sleepctl.sv", ROOT / "rtl/hc_sequencer.sv", ROOT / "rtl/hc_sram_model.sv",
       BENCHES / "model_tb.sv"]

STEP = 625e-12
PERIOD = 8 * STEP
DEFAULT_SENSE_STEP = 0          # sense_en at step 2
SENSE_STEPS = range(4)

EXTRA_LOADS = (1e-15, 11e-15)   # added to bl15 for the two slopes
SPLITS = (0.025, 0.05, 0.1, 0.2, 0.4)   # and the full supply
WRITTEN = [1, 0, 1]             # wordline pulses of the write deck

# Signoff gives a command run one sample only, so the offset comes from a
# short loop of our own: the saoffset bisection once for each of these seeds,
# on the corner's header with the kit's mismatch sections.
OFFSET_SEEDS = range(1, 13)

# The control deck releases reset in the first CLK cycle and measures the
# fourth, by which the sequencer runs whatever step the release falls in.
FIRST_EDGE = 0.5e-9
MEASURED_CYCLE = 3

SIMULATION_TIMEOUT = 600        # seconds for one ngspice run


def deck(run, template, includes, fields):
    """Write a deck from a template in benches/: its title, the includes, then its body with @FIELD@ filled in."""
    lines = (BENCHES / template).read_text().splitlines()
    body = "\n".join(lines[1:])
    for key, value in fields.items():
        body = body.replace(f"@{key}@", value)
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", body)))
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(left)}")
    path = run / template
    path.write_text("\n".join([lines[0]] + [f".include {include}" for include in includes] + [body]) + "\n")
    return path


def simulate(path, outputs, timeout=SIMULATION_TIMEOUT):
    """Run ngspice on a deck in its folder; every output file must be written afresh, and the log hold no error."""
    for output in outputs:
        (path.parent / output).unlink(missing_ok=True)
    log = path.with_suffix(".log")
    started = time.monotonic()
    with log.open("w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{path.name}: ngspice ran over {timeout} s") from None
    errors = [line for line in log.read_text(errors="replace").splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise MeasureError(f"{path.name}: ngspice failed ({detail}); see {log}")
    for output in outputs:
        if not (path.parent / output).is_file():
            raise MeasureError(f"{path.name}: ngspice wrote no {output}")
    print(f"{path.name}: {time.monotonic() - started:.1f} s", file=sys.stderr)


def cell_conditions():
    """xcell_15_15 holds 0, every other cell 1; the extracted core names its storage nodes xcell_R_C_q."""
    lines = []
    for row in range(16):
        for column in range(16):
            value = "0" if (row, column) == (15, 15) else "{vdd}"
            lines.append(f".ic v(xcore.xcell_{row}_{column}_q)={value}")
    return "\n".join(lines)


def farads(value):
    return f"{value * 1e15:.4f}f"


def array_run(run, includes, vdd):
    """t_decode, I_cell and C_bitline."""
    path = deck(run, "model_array.sp", includes + MACRO_SPICE, {
        "EXTRA_LOW": farads(EXTRA_LOADS[0]), "EXTRA_HIGH": farads(EXTRA_LOADS[1]), "CELLS": cell_conditions()})
    simulate(path, ["model_array_low.dat", "model_array_high.dat"])
    slopes, decodes = [], []
    for load in ("low", "high"):
        vectors = read_vectors(run / f"model_array_{load}.dat")
        t = require(vectors, "time")
        wl = require(vectors, "v(wl15)")
        decodes.append(model_params.edge_delay(t, require(vectors, "v(wl_eni)"), wl, vdd, name="decoder"))
        slopes.append(model_params.bitline_slope(t, wl, require(vectors, "v(bl15)"), require(vectors, "v(blb15)"), vdd))
    current, capacitance = model_params.cell_read(*slopes, *EXTRA_LOADS)
    return worst(decodes, "max"), current, capacitance


def sense_run(run, includes, vdd, capacitance):
    """t_sense(split) and t_out from sense_en at its buffer output to dout, both polarities.

    dout must settle within 1.25 ns of sense_en, the shortest time that
    sense_en stays high (sense_en at step 5, off at step 7).
    """
    splits = list(SPLITS) + [vdd]
    vectors = "v(sense_eni) v(dout0) v(dout1)"
    runs = []
    for index, split in enumerate(splits):
        runs += [f"alterparam split={split:.4f}", "reset", f"save {vectors}", "tran 2p 1.6n",
                 f"wrdata model_sense_{index}.dat {vectors}"]
    path = deck(run, "model_sense.sp", includes, {
        "SPLIT_FIRST": f"{splits[0]:.4f}", "C_BITLINE": farads(capacitance), "RUNS": "\n".join(runs)})
    simulate(path, [f"model_sense_{index}.dat" for index in range(len(splits))])
    points = []
    for index, split in enumerate(splits):
        data = read_vectors(run / f"model_sense_{index}.dat")
        t = require(data, "time")
        sense_en = require(data, "v(sense_eni)")
        delays = {}
        for bit in (0, 1):
            delay, direction = model_params.sense_delay(t, sense_en, require(data, f"v(dout{bit})"), vdd)
            delays[direction] = delay
        points.append((split, delays))
    return model_params.sense_table(points)


def offset_run(run, includes, vdd):
    """Offset sigma from the saoffset bench's bisection, one mismatch seed at a time."""
    header = Path(includes[0]).read_text()
    offsets = []
    for seed in OFFSET_SEEDS:
        folder = run / f"offset_{seed}"
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(model_params.mismatch_header(header, seed))
        lines = (BENCHES / "saoffset.sp").read_text().splitlines()
        path = folder / "saoffset.sp"
        path.write_text("\n".join([lines[0], f".include {folder / 'header.spice'}", f".include {includes[1]}"]
                                  + lines[1:]) + "\n")
        simulate(path, [f"saoffset_{trial}.dat" for trial in range(12)])
        result = subprocess.run([sys.executable, str(BENCHES / "post_saoffset.py")], cwd=ROOT,
                                env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)},
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            raise MeasureError(f"seed {seed}: saoffset post script failed: {result.stderr.strip()}")
        figures, _ = model_params.read_figures(result.stdout, ["offset_mv"])
        offsets.append(figures["offset_mv"] * 1e-3)
    return model_params.offset_sigma(offsets)


def write_run(run, includes, vdd, capacitance):
    """t_write, the slower of the two writes."""
    path = deck(run, "model_write.sp", includes, {"C_BITLINE": farads(capacitance)})
    simulate(path, ["model_write.dat"])
    vectors = read_vectors(run / "model_write.dat")
    return model_params.write_time(require(vectors, "time"), require(vectors, "v(wl)"),
                                   require(vectors, "v(xcell.q)"), vdd, WRITTEN)


def control_run(run, includes, vdd):
    """t_control from clk8's sense step edge to sense_en at its buffer output, and CLK to clk_d."""
    levels = {0: "0", 1: "vdd"}
    stop = FIRST_EDGE + MEASURED_CYCLE * PERIOD + (5 + DEFAULT_SENSE_STEP) * STEP
    path = deck(run, "model_control.sp", includes + [SLEEPCTL, SEQUENCER] + MACRO_SPICE, {
        "DELAY_CELL": DELAY_CELL, "SENSE_STEP0": levels[DEFAULT_SENSE_STEP & 1],
        "SENSE_STEP1": levels[DEFAULT_SENSE_STEP >> 1], "FIRST": f"{FIRST_EDGE * 1e9:.3f}n",
        "STOP": f"{stop * 1e9:.3f}n"})
    simulate(path, ["model_control.dat"])
    vectors = read_vectors(run / "model_control.dat")
    t = require(vectors, "time")
    clk, clk8 = require(vectors, "v(clk)"), require(vectors, "v(clk8)")
    cycle = FIRST_EDGE + MEASURED_CYCLE * PERIOD - PERIOD / 4
    edge = model_params.step_edge(t, clk, clk8, vdd, cycle, 2 + DEFAULT_SENSE_STEP)
    sensed = crossing(t, require(vectors, "v(sense_eni)"), vdd / 2, "rise", after=edge, name="sense_en")
    if sensed - edge > PERIOD / 2:
        raise MeasureError(f"sense_en rises {(sensed - edge) * 1e9:.3f} ns after its step edge")
    clock_delay = model_params.edge_delay(t, clk, require(vectors, "v(clk_d)"), vdd, after=cycle, name="delay cell")
    return sensed - edge, clock_delay


def parameter_file(path, vdd, parameters, table):
    splits, senses, out_rise, out_fall = table
    values = {
        "VDD_MV": vdd * 1e3,
        "T_CONTROL_NS": parameters["t_control"] * 1e9,
        "T_DECODE_NS": parameters["t_decode"] * 1e9,
        "I_CELL_UA": parameters["i_cell"] * 1e6,
        "C_BITLINE_FF": parameters["c_bitline"] * 1e15,
        "OFFSET_SIGMA_MV": parameters["offset_sigma"] * 1e3,
        "T_OUT_RISE_NS": out_rise * 1e9,
        "T_OUT_FALL_NS": out_fall * 1e9,
        "T_WRITE_NS": parameters["t_write"] * 1e9,
    }
    for index, (split, sense) in enumerate(zip(splits, senses)):
        values[f"SPLIT_MV_{index}"] = split * 1e3
        values[f"T_SENSE_NS_{index}"] = sense * 1e9
    listing = ", ".join(f".{name}({value:.6f})" for name, value in values.items())
    path.write_text(f"// written by benches/model.py at corner {os.environ.get('SIGNOFF_CORNER', '?')}\n"
                    f"`define HC_CLK_D_NS {parameters['clk_d'] * 1e9:.6f}\n"
                    f"`define HC_MODEL_PARAMETERS {listing}\n")


def icarus(run, arguments, names):
    result = subprocess.run(["vvp", "-n", str(run / "model_tb.vvp")] + arguments, cwd=run,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0 or result.stderr.strip():
        raise MeasureError(f"vvp {' '.join(arguments)} failed: {(result.stderr or result.stdout).strip()}")
    figures, notes = model_params.read_figures(result.stdout, names)
    for note in notes:
        print(f"{' '.join(arguments)}: {note}", file=sys.stderr)
    return figures


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    for tool in ("ngspice", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} is not on PATH")
    placed = re.findall(r"^xdelay_clk clk_d clk \S+ \S+ (\S+)", MACRO.read_text(), re.M)
    if placed != [DELAY_CELL]:
        raise MeasureError(f"hc_sram places {placed or 'no'} delay cell on CLK, the bench {DELAY_CELL}")
    for netlist in (SLEEPCTL, SEQUENCER):
        if not netlist.is_file():
            raise MeasureError(f"no routed netlist {netlist.relative_to(ROOT)} (make sequencer), "
                               "so t_control cannot be measured")

    # block runs
    started = time.monotonic()
    parameters = {}
    parameters["t_decode"], parameters["i_cell"], parameters["c_bitline"] = array_run(run, includes, vdd)
    table = sense_run(run, includes, vdd, parameters["c_bitline"])
    parameters["offset_sigma"] = offset_run(run, includes, vdd)
    parameters["t_write"] = write_run(run, includes, vdd, parameters["c_bitline"])
    parameters["t_control"], parameters["clk_d"] = control_run(run, includes, vdd)
    print(f"block runs: {time.monotonic() - started:.0f} s", file=sys.stderr)

    # the model behind the sequencer
    parameter_file(run / "hc_model_parameters.svh", vdd, parameters, table)
    # Icarus looks for the include in its working folder first, so it runs in the run folder
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(run), "-o", str(run / "model_tb.vvp")]
                              + [str(path) for path in RTL], cwd=run, capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise MeasureError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()}")
    sweep = {}
    for setting in SENSE_STEPS:
        sweep[setting] = icarus(run, ["+test=access", f"+sense_step={setting}"],
                                ["read_access_ns", "split_mv", "read_failures"])
    march = icarus(run, ["+test=march"], ["march_reads", "march_failures"])

    # figures
    default = sweep[DEFAULT_SENSE_STEP]
    emit("read_access_ns", default["read_access_ns"])
    emit("split_mv", default["split_mv"], ".1f")
    emit("march_failures", march["march_failures"], ".0f")
    emit("march_reads", march["march_reads"], ".0f")
    for setting, figures in sweep.items():
        step = 2 + setting
        emit(f"split_mv_step{step}", figures["split_mv"], ".1f")
        emit(f"read_access_ns_step{step}", figures["read_access_ns"])
        emit(f"read_failures_step{step}", figures["read_failures"], ".0f")
    emit("t_control_ns", parameters["t_control"] * 1e9)
    emit("t_decode_ns", parameters["t_decode"] * 1e9)
    emit("i_cell_ua", parameters["i_cell"] * 1e6, ".2f")
    emit("c_bitline_ff", parameters["c_bitline"] * 1e15, ".2f")
    emit("offset_sigma_mv", parameters["offset_sigma"] * 1e3, ".2f")
    splits, senses, out_rise, out_fall = table
    for split, sense in zip(splits[:-1], senses[:-1]):
        emit(f"t_sense_ns_{split * 1e3:.0f}mv", sense * 1e9)
    emit("t_out_rise_ns", out_rise * 1e9)
    emit("t_out_fall_ns", out_fall * 1e9)
    emit("t_write_ns", parameters["t_write"] * 1e9)
    emit("clk_d_ns", parameters["clk_d"] * 1e9)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        fail(f"model: {error}")
