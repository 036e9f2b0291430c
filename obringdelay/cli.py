import argparse
import math
import sys

from . import bench, fit, flow, kits, library, params, peer, report, stage
from .errors import ObringdelayError

FLAVOURS = kits.flavours()
CORNERS = kits.corners()


def prediction_point(arguments, command):
    """(devices, the quadratic triangle model, supply, load in F, load in fF, jitter step) of a predicting command,
    refused where the supply or the added load is not a finite number or lies outside what the fit and the playback
    cover"""
    for name, value, unit in (("supply", arguments.supply, "V"), ("added load", arguments.load, "fF")):
        if value is not None and not math.isfinite(value):
            raise flow.FlowError(f"{name} {value} {unit} is not a finite number")
    # adding zero turns a load of -0 into 0
    added = arguments.load + 0.0
    if added < 0:
        raise flow.FlowError(f"added load {added:g} fF is negative")

    path = flow.params_path(arguments.flavour, arguments.corner)
    data = params.read(path)
    params.require(data, path, kits.for_flavour(arguments.flavour).name, command,
                   ("conditions", "sweep", "width", "model"))
    try:
        devices = flow.devices_from_params(data)
        nominal = data["conditions"]["supply"]
        swept = data["sweep"]["supplies"]
    except (KeyError, TypeError, ValueError) as error:
        raise params.ParamsError(f"{path}: cannot read the stage model ({type(error).__name__}: {error}); run "
                                 "characterise again") from None

    supply = nominal if arguments.supply is None else arguments.supply
    load = added * 1e-15
    step = flow.JITTER_STEP * nominal
    if supply - step < min(swept) - 1e-9 or supply > max(swept) + 1e-9:
        raise flow.FlowError(f"{supply:.4f} V and its jitter step down to {supply - step:.4f} V must lie inside the "
                             f"device sweep, {min(swept):.4f} to {max(swept):.4f} V")
    least, greatest = flow.load_range(data)
    if not least - 1e-21 <= load <= greatest + 1e-21:
        raise flow.FlowError(f"added load {added:g} fF a stage lies outside {least * 1e15:g} to "
                             f"{greatest * 1e15:g} fF, the loads of the stage fit's training and playback points")
    return devices, flow.triangle_models(data)["triangle"], supply, load, added, step


def ring(arguments):
    devices, model, supply, load, added, step = prediction_point(arguments, "ring")
    period = fit.triangle_ring(devices, supply, load, model, arguments.stages)
    lower = fit.triangle_ring(devices, supply - step, load, model, arguments.stages)
    print(f"{arguments.flavour} {arguments.corner}: {arguments.stages} stages at {supply:.4f} V, "
          f"{added:g} fF added a stage")
    print(f"period = {period * 1e12:.3f} ps")
    print(f"frequency = {1 / period / 1e9:.4f} GHz")
    print(f"jitter = {(lower - period) * 1e12:.3f} ps (period change for a step from {supply:.4f} V "
          f"to {supply - step:.4f} V)")
    return 0


def chain(arguments):
    devices, model, supply, load, added, step = prediction_point(arguments, "chain")
    delay = fit.triangle_prediction(devices, supply, load, model)
    lower = fit.triangle_prediction(devices, supply - step, load, model)
    print(f"{arguments.flavour} {arguments.corner}: {stage.STAGES}-stage FO3 chain at {supply:.4f} V, "
          f"{added:g} fF added a stage")
    print(f"delay = {delay * 1e12:.3f} ps")
    print(f"jitter = {(lower - delay) * 1e12:.3f} ps (delay change for a step from {supply:.4f} V "
          f"to {supply - step:.4f} V)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="obringdelay")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="device sweeps, chain runs and stage fits")
    characterise.add_argument("--flavour", required=True, choices=FLAVOURS)
    characterise.add_argument("--corner", required=True, choices=CORNERS)
    characterise.add_argument("--jobs", type=int, default=None)

    predict = commands.add_parser("ring", help="predicted period, frequency and jitter of an odd ring")
    predict.add_argument("--flavour", required=True, choices=FLAVOURS)
    predict.add_argument("--corner", required=True, choices=CORNERS)
    predict.add_argument("--stages", type=int, default=stage.RING_STAGES)
    predict.add_argument("--supply", type=float, default=None, help="volts, default the nominal supply")
    predict.add_argument("--load", type=float, default=0.0, help="added load a stage in fF")

    delay = commands.add_parser("chain", help="predicted delay and jitter of the 10-stage FO3 chain")
    delay.add_argument("--flavour", required=True, choices=FLAVOURS)
    delay.add_argument("--corner", required=True, choices=CORNERS)
    delay.add_argument("--supply", type=float, default=None, help="volts, default the nominal supply")
    delay.add_argument("--load", type=float, default=0.0, help="added load a stage in fF")

    play = commands.add_parser("bench", help="signoff command bench, run inside signoff")
    play.add_argument("name", choices=sorted(bench.BENCHES))
    play.add_argument("--jobs", type=int, default=None)

    listing = commands.add_parser("variants", help="check that every corner without a library is listed as pending")
    listing.add_argument("--variant", action="append", required=True, help="FLAVOUR-CORNER, repeatable")

    write = commands.add_parser("report", help="write the Markdown reports from the last runs")
    write.add_argument("--variant", action="append", required=True, help="FLAVOUR-CORNER, repeatable")
    write.add_argument("--output", default="reports")

    changes = commands.add_parser("compare-libraries", help="largest change of any table entry between two libraries")
    changes.add_argument("before")
    changes.add_argument("after")

    compare = commands.add_parser("peer", help="CharLib on the same cells, compared with our library")
    compare.add_argument("--flavour", required=True, choices=FLAVOURS)
    compare.add_argument("--corner", required=True, choices=CORNERS)
    compare.add_argument("--cell", action="append", choices=peer.CELLS, help="repeatable, default both")
    compare.add_argument("--mode", action="append", choices=peer.MODES, help="repeatable, default both")
    compare.add_argument("--python", required=True, help="python of the environment that holds CharLib")
    compare.add_argument("--output", default="reports")
    compare.add_argument("--jobs", type=int, default=None)

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "characterise":
            kits.split_variant(f"{arguments.flavour}-{arguments.corner}")
            data, _ = flow.characterise(arguments.flavour, arguments.corner, arguments.jobs)
            if "model" in data:
                model = data["model"]
                triangle = model["triangle"]
                print(f"{arguments.flavour} {arguments.corner}: r = {triangle['r']:.4f}, "
                      f"rho_1 = {triangle['rho_1']:.4f}, rho_2 = {triangle['rho_2']:.4f}, "
                      f"C_L = {triangle['c_load'] * 1e15:.3f} fF, gamma_1 = {triangle['gamma_1']:.4f}, "
                      f"gamma_2 = {triangle['gamma_2']:.4f}, C_L,meas = {model['c_load_measured'] * 1e15:.3f} fF, "
                      f"k_weight = {model['k_weight']:.4f}")
                efforts = data["effort"]
                print(f"{arguments.flavour} {arguments.corner}: tau = {efforts['tau'] * 1e12:.3f} ps, "
                      f"{len(efforts['inputs'])} inputs with g and p")
            for name, record in data.get("drive", {}).items():
                print(f"{arguments.flavour} {arguments.corner}: {name} reaches a "
                      f"{record['target'] * 1e12:g} ps output slew at {record['load'] * 1e15:.2f} fF")
            built = data["liberty"]
            if built["corner_left_out"]:
                print(f"{arguments.flavour} {arguments.corner}: corner left out of Liberty: {built['corner_left_out']}")
            else:
                print(f"{arguments.flavour} {arguments.corner}: Liberty fragments of {', '.join(built['cells'])}")
            for name, error in built["left_out"].items():
                print(f"{arguments.flavour} {arguments.corner}: left out of Liberty {name}: {error}")
            for key, error in built["left_out_groups"].items():
                print(f"{arguments.flavour} {arguments.corner}: group without when left out of Liberty {key}: {error}")
            for entry in data.get("effort", {}).get("left_out", []):
                worst = entry["worst_unseen"]
                print(f"{arguments.flavour} {arguments.corner}: left out {entry['cell']} {entry['pin']}: "
                      f"{worst['error_pct']:+.2f}% at h = {worst['fanout']:g}, ratio {worst['ratio']:.3f} to the "
                      "chain's allowance")
            return 0
        if arguments.command == "ring":
            return ring(arguments)
        if arguments.command == "chain":
            return chain(arguments)
        if arguments.command == "variants":
            print(f"obringdelay: {library.check_variants(arguments.variant)} variant includes agree with the "
                  "pending list")
            return 0
        if arguments.command == "bench":
            return bench.BENCHES[arguments.name](arguments.jobs)
        if arguments.command == "compare-libraries":
            return report.library_changes(arguments.before, arguments.after)
        if arguments.command == "peer":
            return peer.run(arguments.flavour, arguments.corner, arguments.cell or list(peer.CELLS),
                            arguments.mode or list(peer.MODES), arguments.python, arguments.output, arguments.jobs)
        return report.write(arguments.variant, arguments.output)
    except ObringdelayError as error:
        print(f"obringdelay: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
