"""Command line for the benches: trim, fit, estimate and the flow's figures."""

import argparse
import json
import sys

import numpy as np

from tekra import blocks, estimator, fit, flow_report, records, sndr

FULL_SCALE = 0.3
WIENER_CORNER = 60e3
HALF_LENGTH = 128


def trim(args):
    data = records.table(args.sweep, 2)
    drive, x2 = data[:, 0], data[:, 1]
    sign = np.sign(x2)
    crossings = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if crossings.size != 1:
        raise ValueError(f"{args.sweep}: x2 crosses zero {crossings.size} times in the sweep")
    index = crossings[0]
    share = x2[index] / (x2[index] - x2[index + 1])
    print(f"{drive[index] + share * (drive[index + 1] - drive[index]):.9e}")


def fit_command(args):
    responses, freq = {}, None
    for name, path in zip(fit.EXCITATIONS, args.ac):
        found, states = records.ac_states(path)
        if freq is not None and not np.allclose(found, freq):
            raise ValueError(f"{path}: frequencies differ from the first AC run")
        freq, responses[name] = found, states
    found, drive = records.ac_drive(args.dac1_ends)
    if not np.allclose(found, freq):
        raise ValueError(f"{args.dac1_ends}: frequencies differ from the AC runs")
    responses["dac1"] = fit.refer(responses["dac1"], drive)
    A, columns = fit.fit(freq, responses)
    misfit = fit.residual(freq, responses, A, columns)
    A, B, Gamma = fit.system(A, columns, args.dac1_level, args.dac2_level)
    with open(args.out, "w") as handle:
        json.dump({"A": A.tolist(), "B": B.tolist(), "Gamma": Gamma.tolist()}, handle, indent=1)
    beta1, beta2 = B[0, 0], A[1, 0]
    print(f"fit_misfit_pct = {100 * misfit:.4g}")
    print(f"fit_beta1_t = {beta1 * 250e-9:.5g}")
    print(f"fit_beta2_t = {beta2 * 250e-9:.5g}")
    print(f"fit_kappa1_v = {Gamma[0, 0] / beta1:.5g}")
    print(f"fit_kappa2_v = {Gamma[1, 1] / beta2:.5g}")
    print(f"fit_alpha = {A[0, 1] / beta1:.5g}")


def load_system(path):
    with open(path) as handle:
        system = json.load(handle)
    return tuple(np.array(system[key], dtype=float) for key in ("A", "B", "Gamma"))


def estimate_command(args):
    A, B, Gamma = load_system(args.system)
    controls = records.controls(args.record, args.vdd, args.period, args.first_edge, args.periods)
    h = estimator.taps(A, B, Gamma, args.period, WIENER_CORNER, HALF_LENGTH)
    reading = estimator.estimate(h, controls).mean()
    u = args.udc * FULL_SCALE
    print(f"estimate_v = {reading:.6g}")
    print(f"error_pct_fs = {100 * abs(reading - u) / FULL_SCALE:.4g}")


def model_gap_command(args):
    A, B, Gamma = load_system(args.system)
    controls = records.model_controls(args.record, args.periods)
    h = estimator.taps(A, B, Gamma, args.period, WIENER_CORNER, HALF_LENGTH)
    reading = estimator.estimate(h, controls).mean()
    print(f"model_estimate_v = {reading:.6g}")
    print(f"model_gap_pct_fs = {100 * abs(reading - args.transistors) / FULL_SCALE:.4g}")


def sndr_command(args):
    A, B, Gamma = load_system(args.system)
    h = estimator.taps(A, B, Gamma, args.period, WIENER_CORNER, HALF_LENGTH)
    if len(args.names) != len(args.records):
        raise ValueError("give one name for each record")
    found = []
    for name, path in zip(args.names, args.records):
        reading = estimator.estimate(h, records.model_controls(path, args.periods))
        found.append(sndr.sndr_db(reading, 1 / args.period, args.tone, args.band))
        print(f"sndr_{name}_db = {found[-1]:.4g}")
    print(f"sndr_db = {min(found):.4g}")


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=PATH")
    return corner, path


def flow_command(args):
    corners = [corner for corner, _ in args.timing]
    if len(set(corners)) != len(corners):
        raise ValueError(f"a corner is given twice: {' '.join(corners)}")
    routing = flow_report.route_violations(args.route_drc)
    local, density = flow_report.klayout_violations(args.klayout_drc)
    setup, hold = flow_report.worst_slacks(dict(args.timing))
    print(f"violations = {routing + local}")
    print(f"density_violations = {density}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


# BLOCK RUNS
def first_order_command(args):
    responses, freq = {}, None
    for entry in args.responses:
        name, separator, paths = entry.partition("=")
        if not separator or not name:
            raise ValueError(f"{entry}: expected NAME=PATH or NAME=PATH:DRIVE")
        path, _, drive = paths.partition(":")
        found, responses[name] = blocks.response(path, drive or None)
        if freq is not None and (found.shape != freq.shape or not np.allclose(found, freq)):
            raise ValueError(f"{path}: frequencies differ from the first response")
        freq = found
    pole, gains, misfit = blocks.first_order(freq, responses)
    print(f"pole = {pole:.8e}")
    for name, gain in gains.items():
        print(f"gain_{name} = {gain:.8e}")
    print(f"misfit_pct = {100 * misfit:.4g}")


def gm_curve_command(args):
    data = records.table(args.sweep, 2)
    g1, c3, i0, misfit = blocks.odd_cubic(data[:, 0], data[:, 1])
    print(f"g1 = {g1:.8e}")
    print(f"c3 = {c3:.8e}")
    print(f"offset_current = {i0:.8e}")
    print(f"misfit_pct = {100 * misfit:.4g}")


def driven_gm_curve_command(args):
    data = records.table(args.sweep, 3)
    g1, c3, i0, misfit = blocks.driven_gm_curve(data[:, 1], data[:, 2], args.span)
    print(f"g1 = {g1:.8e}")
    print(f"c3 = {c3:.8e}")
    print(f"offset_current = {i0:.8e}")
    print(f"misfit_pct = {100 * misfit:.4g}")


def spread_command(args):
    mean, sigma = blocks.spread(args.values)
    print(f"mean = {mean:.8e}")
    print(f"sigma = {sigma:.8e}")


def add_block_commands(commands):
    one = commands.add_parser("first-order", help="shared pole and gains of b/(jw - a) from AC runs")
    one.add_argument("responses", nargs="+", help="NAME=PATH, or NAME=PATH:DRIVE to refer the response to a drive")
    one.set_defaults(run=first_order_command)
    one = commands.add_parser("gm-curve", help="g1 and c3 of a DC sweep of x1 and the output current")
    one.add_argument("sweep")
    one.set_defaults(run=gm_curve_command)
    one = commands.add_parser("driven-gm-curve", help="g1 and c3 of a trim sweep of int1: trim, x1 and the output current")
    one.add_argument("sweep")
    one.add_argument("--span", type=float, default=0.3, help="largest |x1| fitted, V")
    one.set_defaults(run=driven_gm_curve_command)
    one = commands.add_parser("spread", help="mean and sample sigma of offsets")
    one.add_argument("values", nargs="+", type=float)
    one.set_defaults(run=spread_command)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tekra")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("trim", help="input at which x2 crosses zero in a DC sweep")
    one.add_argument("sweep")
    one.set_defaults(run=trim)
    one = commands.add_parser("fit", help="A, B and Gamma from three AC runs")
    one.add_argument("ac", nargs=3, help="AC runs for the input, dac1 and dac2 excitations")
    one.add_argument("--dac1-ends", required=True, help="AC run of half the differential drive at the Rdac ends")
    one.add_argument("--dac1-level", type=float, required=True, help="half the differential driver swing, V")
    one.add_argument("--dac2-level", type=float, required=True, help="minus half the steered current, A")
    one.add_argument("--out", required=True)
    one.set_defaults(run=fit_command)
    one = commands.add_parser("estimate", help="DC reading of a converter run")
    one.add_argument("--system", required=True)
    one.add_argument("--record", required=True)
    one.add_argument("--udc", type=float, required=True, help="input as a share of full scale")
    one.add_argument("--vdd", type=float, required=True)
    one.add_argument("--period", type=float, default=250e-9)
    one.add_argument("--first-edge", type=float, default=100e-9)
    one.add_argument("--periods", type=int, default=600)
    one.set_defaults(run=estimate_command)
    one = commands.add_parser("model-gap", help="model DC reading against the transistors'")
    one.add_argument("--system", required=True)
    one.add_argument("--record", required=True)
    one.add_argument("--transistors", type=float, required=True, help="the transistors' DC reading, V")
    one.add_argument("--period", type=float, default=250e-9)
    one.add_argument("--periods", type=int, default=600)
    one.set_defaults(run=model_gap_command)
    one = commands.add_parser("sndr", help="SNDR of model runs through the fitted estimator, the worst of them")
    one.add_argument("--system", required=True)
    one.add_argument("--names", nargs="+", required=True)
    one.add_argument("--records", nargs="+", required=True)
    one.add_argument("--periods", type=int, required=True)
    one.add_argument("--tone", type=float, default=3e3)
    one.add_argument("--band", type=float, default=20e3)
    one.add_argument("--period", type=float, default=250e-9)
    one.set_defaults(run=sndr_command)
    one = commands.add_parser("flow", help="violations and worst slacks of the sequencer's flow")
    one.add_argument("--route-drc", required=True, help="detailed routing's violation report")
    one.add_argument("--klayout-drc", required=True, help="KLayout's report database of the final GDS")
    one.add_argument("--timing", type=corner_path, action="append", required=True, help="CORNER=REPORT")
    one.set_defaults(run=flow_command)
    add_block_commands(commands)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ValueError, KeyError, OSError) as error:
        print(f"tekra: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
