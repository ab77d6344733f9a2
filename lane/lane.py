import argparse
import json
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import eye
import monitor
import params
import prbs
from balance import balance_figures, monitor_balance
from blocks import block_runs
from deck import COMPOSITES, ROOT, STROBE_STEP, Bench, LaneError, behavioural_cells
from lane_measure import compare, lane_energy, measure
from lane_run import LANE_DQ, reference_schedule, run_lane
from link_model import lane_model, model_codes, run_model
from own_codes import own_codes
from strobe import fine_step


def link_steps(options, bench, folder):
    """Block runs, the parameter file and its figures, and the CPU seconds of the block runs."""
    values, figures = block_runs(bench)
    parameters = folder / "params.txt"
    params.write(parameters, values, "lane/lane.py model")
    return values, figures, dict(bench.cpu), parameters, [f"block parameters written to {parameters}"]


def report(bench, folder, name, figures, cpu, notes=()):
    """Figures printed as name = value, the run's record written beside them."""
    stand_ins = behavioural_cells(bench.includes)
    cpu = {**cpu, "script": sum(os.times()[:2])}
    record = {"bench": name, "corner": bench.corner, "transistors": not stand_ins, "stand_ins": stand_ins,
              "figures": figures, "cpu_seconds": cpu}
    (folder / ("characterise.json" if name == "model" else f"{name}.json")).write_text(json.dumps(record, indent=1))
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    if stand_ins:
        print(f"note: behavioural stand-ins in this run: {', '.join(stand_ins)}")
    for note in notes:
        print(f"note: {note}")
    print("note: cpu seconds " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in cpu.items())
          + f", total {sum(cpu.values()):.1f}")


def model_main(options, bench, folder):
    _, figures, cpu, parameters, notes = link_steps(options, bench, folder)
    report(bench, folder, "model", figures, {**cpu, **bench.cpu}, notes)
    if options.params_only:
        print("note: stopped after the block runs, the link model was not run")
        return 0
    return run_model(folder, parameters)


def lane_main(options, bench, folder):
    figures, cpu, notes = {}, {}, []
    parameters = None
    if options.own_codes or options.codes:
        vref, tap, strobe, cursor, delays = own_codes(options, bench, figures)
        shifts = tuple((47 * stream) % prbs.PERIOD for stream in (LANE_DQ, LANE_DQ - 1, LANE_DQ + 1))
        chosen = {"strobe": strobe, "tap": tap, "ref": options.ref_code, "shifts": shifts}
        sample_delay = 0.0
        notes.append("eyes folded about the clock crossings, because the slicer's sampling instant is not measured "
                     "without the block runs")
    else:
        values, block_figures, cpu, parameters, notes = link_steps(options, bench, folder)
        figures.update(block_figures)
        chosen = model_codes(folder, parameters)
        vref, cursor = values["vref_v"][0], block_figures["cursor_ps"] * 1e-12
        delays = np.asarray(values["strobe_delay_s"])
        sample_delay = values["slicer_sample_offset_s"][0]
    figures.update({"vref_v": vref, "tap_code": chosen["tap"], "ref_code": chosen["ref"],
                    "strobe_code": chosen["strobe"]})
    schedule = reference_schedule(chosen["ref"], cursor)

    # transistor lane, and at tt the same lane with the aggressors held for the energy comparison
    quiet = options.quiet == "yes" or (options.quiet == "auto" and options.corner == "tt")
    names = ["lane", "lane_quiet"] if quiet else ["lane"]
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(run_lane, bench, name, vref, chosen, schedule, options.words, name == "lane")
                for name in names]
        try:
            victim, stop = [run.result() for run in runs][0]
        except Exception:
            bench.stop()
            raise
    results, failures, eye_bits, (samples, offset), monitor_bits = measure(
        bench, bench.read("lane"), victim, stop, options.words, cursor, schedule, chosen["shifts"][0], sample_delay)
    figures.update(results)
    # the quiet run's energy over the lane run's compared words, which must hold the same bits
    if quiet:
        waves = bench.read("lane_quiet")
        _, stream, quiet_offset, errors, missed = compare(bench, waves, options.words, "lane_quiet")
        failures += missed
        if errors is not None:
            figures["prbs_errors_quiet"] = errors
        if None not in (offset, quiet_offset) and quiet_offset != offset:
            failures.append(f"the quiet run's words start at bit {quiet_offset} of the PRBS7 period and the lane run's "
                            f"at bit {offset}, so their energies cover other bits")
        figures["prbs_bits_quiet"] = prbs.prbs_bits(stream)
        figures["energy_quiet_pj_per_bit"] = lane_energy(bench, waves, samples)
        delta = figures["energy_pj_per_bit"] - figures["energy_quiet_pj_per_bit"]
        figures["energy_quiet_delta_pj_per_bit"] = abs(delta)

    # sampling instant in fine steps, and the model's eye on the same bits
    if delays is not None:
        step = fine_step(delays, chosen["strobe"])
        figures["strobe_fine_step_ps"] = 1e12 * step
        figures["sample_offset_steps"] = abs(figures["sample_offset_ps"]) * 1e-12 / step
        figures["strobe_phase_drift_steps"] = figures["strobe_phase_drift_ps"] * 1e-12 / step
    # the model's eye on the same bits, and its monitor on the same monitor bits and codes
    if parameters is not None:
        requests = [(bit, code) for bit, code, _, _ in monitor_bits] if monitor_bits else None
        try:
            figures["model_eye_mv"], model_monitor = lane_model(folder, parameters, chosen, eye_bits, requests)
        except (LaneError, monitor.MonitorError) as error:
            if requests is None:
                raise
            failures.append(f"the model's monitor on the lane's bits: {error}")
            figures["model_eye_mv"], model_monitor = lane_model(folder, parameters, chosen, eye_bits)
        try:
            figures["model_eye_error_pct"] = eye.model_eye_error_pct(figures["model_eye_mv"], figures["eye_height_mv"])
        except ValueError as error:
            failures.append(str(error))
        notes.append(f"eyes compared over bits {eye_bits[0]} to {eye_bits[1] - 1} of DQ {LANE_DQ}")
        if model_monitor is None:
            failures.append("no monitor bits were read, so the monitor's balance is not compared with the model's")
        else:
            try:
                balance, missed = monitor_balance(monitor_bits, model_monitor, params.read(parameters)["ref_level_v"])
            except monitor.MonitorError as error:
                failures.append(str(error))
            else:
                # a balance beyond the codes run is a result, so it leaves its row without a figure, which fails it,
                # and the bench's other rows stand
                notes += [f"{message}, so monitor_balance_error_codes is not printed" for message in missed]
                figures.update(balance_figures(balance))
                notes += [f"monitor balance on the {level}: {found['agree']} of {found['bits']} agree, lane shift "
                          f"{found['low']:+.2f} to {found['high']:+.2f} codes from the model's balance"
                          for level, found in balance.items()]

    report(bench, folder, "lane", figures, {**cpu, **bench.cpu}, notes)
    for failure in failures:
        print(f"lane failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def hand_header(folder, corner):
    if corner != "tt":
        raise LaneError("by hand, only tt can be run without --header, because the other corners swap the passive models")
    limits = tomllib.loads((ROOT / "signoff/cliveq.limits.toml").read_text())
    entry = next(item for item in limits["corner"] if item["name"] == corner)
    path = folder / "header.spice"
    path.write_text(f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
                    f".temp {entry['temp']}\n.param vdd={entry['vdd']}\n.param vddq={entry['params']['vddq']}\n")
    return path


def hand_netlist(folder):
    benches = tomllib.loads((ROOT / "signoff/cliveq.toml").read_text())["bench"]
    cells = next(item for item in benches if item["name"] == "lane")["cell"]
    missing = [cell for cell in cells if not (ROOT / f"cells/{cell}.spice").is_file()]
    if missing:
        raise LaneError(f"no schematic yet for {', '.join(missing)}")
    path = folder / "cells.spice"
    path.write_text("\n".join((ROOT / f"cells/{cell}.spice").read_text() for cell in cells))
    return path


def arguments():
    parser = argparse.ArgumentParser(description="Cliveq lane bench: the link model's block runs and the C++ model, "
                                     "then the transistor lane on the codes that the logic trained on the model. In "
                                     "model mode, the block runs and the model only.")
    parser.add_argument("mode", nargs="?", choices=("lane", "model"), default="lane")
    parser.add_argument("--params-only", action="store_true", default=os.environ.get("CLIVEQ_PARAMS_ONLY") == "1",
                        help="model mode: stop after writing params.txt (also CLIVEQ_PARAMS_ONLY=1)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, .temp and .param vdd, vddq")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the leaf cells")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--composite", action="append", default=[], help="replaces the composite file of the same name")
    parser.add_argument("--words", type=int, default=16, help="8-bit words compared")
    parser.add_argument("--quiet", choices=("auto", "yes", "no"), default="auto",
                        help="also run the lane with the aggressors held high, for the energy comparison (auto: at tt)")
    parser.add_argument("--strobe-step", type=float, default=STROBE_STEP,
                        help="largest step of the strobe sweep and reference runs, s (stand-in delay lines need 5e-12)")
    debug = parser.add_argument_group("debugging, without the model's codes")
    debug.add_argument("--own-codes", action="store_true",
                       help="tap and strobe codes chosen by this script from a pulse response")
    debug.add_argument("--codes", type=int, nargs=2, metavar=("TAP", "STROBE"), help="tap and strobe codes as given")
    debug.add_argument("--cursor-ps", type=float, help="with --codes, main cursor delay from the launching clock edge")
    debug.add_argument("--vref", type=float, help="with --codes, skip the operating point")
    debug.add_argument("--ref-code", type=int, default=0, help="with --own-codes or --codes, the trained reference code")
    return parser.parse_args()


def main():
    options = arguments()
    if not options.dir:
        raise LaneError("no run folder: give --dir or run under signoff")
    folder = Path(options.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    header = options.header or hand_header(folder, options.corner)
    netlist = options.netlist or hand_netlist(folder)
    replaced = {Path(path).name: Path(path).resolve() for path in options.composite}
    composites = [replaced.get(Path(path).name, (ROOT / path).resolve()) for path in COMPOSITES]
    bench = Bench(header, netlist, folder, composites, options.corner, options.strobe_step)
    if options.mode == "model":
        return model_main(options, bench, folder)
    return lane_main(options, bench, folder)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ValueError) as error:
        print(f"{sys.argv[1] if sys.argv[1:2] == ['model'] else 'lane'} failed: {error}", file=sys.stderr)
        sys.exit(1)
