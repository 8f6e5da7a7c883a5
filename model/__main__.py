# ==============================================================================
# __main__.py                Command line of the link model
# ==============================================================================

import argparse
import sys
import time
from pathlib import Path

import numpy as np

from model import budget, compare, plots, tables, training
from model.characterisation import CharacterisationError, load
from model.kick import Kick


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def command_run(args):
    started = time.process_time()
    c = load(args.characterisation)
    result = training.evaluate(c)
    directory = Path(args.dir)
    directory.mkdir(parents=True, exist_ok=True)

    ui = c.ui_ps
    if 0 not in result.codes:
        print(f"margin_left_ui = {result.left / ui:.4f}")
        print(f"margin_right_ui = {result.right / ui:.4f}")
        print(f"training_failures = {result.failures}")
        raise training.TrainingError("bit 0 finds no deskew window that clears both ends of the line")
    code, dcd, state = result.codes[0]
    offset_a = float(state.offset_a(code))
    offset_b = float(state.offset_b(code, dcd))
    height = min(result.eye.height_v(offset_a), result.eye.height_v(offset_b)) * 1e3
    band = max(state.band_mv.values())
    _, _, losses = state.margins(code, dcd, result.drift_ps_per_c, result.clock_shift_ps)
    step = min(result.step_left, result.step_right)
    deskew_step = np.max(np.abs(np.diff(c.deskew_delay_ps)))
    deskew_range = c.deskew_delay_ps[-1] - c.deskew_delay_ps[0]

    plots.plot_margin(directory / "margin.png", state, code, dcd, result.drift_ps_per_c, result.clock_shift_ps, ui)
    plots.plot_training(directory / "training.png", training.ramp_temperatures(training.RAMP_STEP_C)[:-1],
                        result.ramps)
    tables.write_tables(directory / "tables", c, result)

    # every margin here is an estimate with the assumed noise, jitter and Q
    figures = [
        ("margin_left_ui",        result.left / ui,                      "{:.4f}"),
        ("margin_right_ui",       result.right / ui,                     "{:.4f}"),
    ]
    for name, (left, right) in result.cases.items():
        figures.append((f"margin_left_ui_{name}", left / ui, "{:.4f}"))
        figures.append((f"margin_right_ui_{name}", right / ui, "{:.4f}"))
    figures += [
        ("margin_supply_step_ui", step / ui,                             "{:.4f}"),
        ("deskew_step_ps",        deskew_step,                           "{:.3f}"),
        ("deskew_range_ps",       deskew_range,                          "{:.2f}"),
        ("clock_xtalk_shift_ps",  result.clock_shift_ps,                 "{:.3f}"),
        ("eye_height_mv",         height,                                "{:.2f}"),
        ("eye_width_ps",          result.eye.width_ps(0.0),              "{:.2f}"),
        ("eye_width_band_ps",     result.eye.width_ps(band * 1e-3),      "{:.2f}"),
        ("deskew_code",           code,                                  "{:d}"),
        ("dcd_code",              dcd,                                   "{:d}"),
        ("trim_a_code",           c.trim_code_a,                         "{:d}"),
        ("trim_b_code",           c.trim_code_b,                         "{:d}"),
        ("ramp_ui_moves",         result.moves,                          "{:d}"),
        ("training_failures",     result.failures,                       "{:d}"),
        ("band_mv",               band,                                  "{:.2f}"),
        ("timing_budget_ps",      losses.total_b,                        "{:.2f}"),
        ("random_jitter_ps",      losses.b["random_jitter_ps"],          "{:.2f}"),
        ("aperture_half_a_ps",    losses.a["aperture_half_ps"],          "{:.2f}"),
        ("aperture_half_b_ps",    losses.b["aperture_half_ps"],          "{:.2f}"),
        ("temp_drift_ps",         losses.b["temp_drift_ps"],             "{:.3f}"),
        ("q_estimate",            budget.Q_ESTIMATE,                     "{:.2f}"),
        ("model_cpu_s",           time.process_time() - started,         "{:.1f}"),
    ]
    for name, value, form in figures:
        print(f"{name} = {form.format(value)}")
    return 0


# ------------------------------------------------------------------------------
# codes
# ------------------------------------------------------------------------------

def command_codes(args):
    c = load(args.characterisation, cases=False)
    bit = training.population(c)[0]
    code, dcd, state = training.train_nominal(c, bit)
    height = min(state.eye.height_v(float(state.offset_a(code))), state.eye.height_v(float(state.offset_b(code, dcd))))
    print(f"deskew_code = {code:d}")
    print(f"dcd_code = {dcd:d}")
    print(f"trim_a_code = {c.trim_code_a:d}")
    print(f"trim_b_code = {c.trim_code_b:d}")
    print(f"eye_height_mv = {1e3 * height:.2f}")
    print(f"eye_width_ps = {state.eye.width_ps(0.0):.2f}")
    return 0


# ------------------------------------------------------------------------------
# compare
# ------------------------------------------------------------------------------

def command_compare(args):
    c = load(args.characterisation, cases=False)
    victim = compare.read_bits(args.victim)
    neighbours = {"left": compare.read_bits(args.left), "right": compare.read_bits(args.right)}
    if args.sampling_offset_ps is not None:
        offsets = tuple(args.sampling_offset_ps)
    elif args.deskew_code is not None and args.dcd is not None:
        offsets = compare.sampling_offsets(c, args.deskew_code, args.dcd)
    else:
        raise ValueError("give --sampling-offset-ps A B, or --deskew-code and --dcd")
    wave = compare.sequence_wave(c, victim, neighbours, args.neighbour_offset_ps)
    eye = compare.eye_figures(c, wave, victim, offsets, args.skip, args.slicer_a_parity, Kick(c))
    print(f"eye_height_mv = {eye.height_mv:.4g}")
    print(f"eye_height_a_mv = {eye.height_a_mv:.4g}")
    print(f"eye_height_b_mv = {eye.height_b_mv:.4g}")
    print(f"eye_width_ps = {eye.width_ps:.4g}")
    print(f"sampling_offset_a_ps = {offsets[0]:.2f}")
    print(f"sampling_offset_b_ps = {offsets[1]:.2f}")
    print(f"bits = {len(victim) - args.skip}")
    return 0


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------

def command_tables(args):
    started = time.process_time()
    c = load(args.characterisation, cases=args.ramp_step_c is not None)
    move = None
    if args.move_bit is not None:
        move = (args.move_bit, args.move_ps, args.move_steps)
    names = tables.export(c, args.dir, args.ramp_step_c, move, args.offset_mv, args.ramp_from)
    print(f"table_sets = {len(names)}")
    print(f"tables_cpu_s = {time.process_time() - started:.1f}")
    return 0


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model",
                                     description="Peak-distortion link model with estimated margins.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="margins, codes, figures and tables")
    run.add_argument("--characterisation", required=True)
    run.add_argument("--dir", required=True)

    codes = commands.add_parser("codes", help="bit 0's codes at the nominal condition alone")
    codes.add_argument("--characterisation", required=True)

    check = commands.add_parser("compare", help="eye of the lane's own sequences")
    check.add_argument("--characterisation", required=True)
    check.add_argument("--victim", required=True, help="bits file, one 0 or 1 a line")
    check.add_argument("--left", required=True)
    check.add_argument("--right", required=True)
    check.add_argument("--neighbour-offset-ps", type=float, default=0.0,
                       help="neighbour source crossing less the victim's far-end crossing")
    check.add_argument("--deskew-code", type=int)
    check.add_argument("--dcd", type=int)
    check.add_argument("--sampling-offset-ps", type=float, nargs=2, metavar=("A", "B"),
                       help="each slicer's sampling instant less the eye centre")
    check.add_argument("--skip", type=int, default=32, help="start-up bits left out")
    check.add_argument("--slicer-a-parity", type=int, choices=(0, 1), required=True,
                       help="parity of the victim symbols that slicer A decides")

    sets = commands.add_parser("tables", help="response table sets of the logic testbench")
    sets.add_argument("--characterisation", required=True)
    sets.add_argument("--dir", required=True)
    sets.add_argument("--ramp-step-c", type=float, help="ramp sets between -40 and 125 C at this step")
    sets.add_argument("--ramp-from", metavar="cold|hot", help="end the ramp sets start from, cold unless given")
    sets.add_argument("--move-bit", type=int, help="bit whose trace skew changes in the move sets")
    sets.add_argument("--move-ps", type=float, default=6.0, help="skew added a step, negative to make it fall")
    sets.add_argument("--move-steps", type=int, default=30)
    sets.add_argument("--offset-mv", action="append", default=[], metavar="BIT:SIDE:MV",
                      help="slicer threshold at trim code 0, replacing the bit's own offset")
    args = parser.parse_args(argv)

    try:
        run = {"run": command_run, "codes": command_codes, "compare": command_compare,
               "tables": command_tables}[args.command]
        return run(args)
    except (CharacterisationError, training.TrainingError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
