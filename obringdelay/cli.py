import argparse
import sys

from . import bench, flow, report


def main(argv=None):
    parser = argparse.ArgumentParser(prog="obringdelay")
    commands = parser.add_subparsers(dest="command", required=True)

    characterise = commands.add_parser("characterise", help="device sweeps, chain runs and stage fits")
    characterise.add_argument("--flavour", required=True, choices=["R", "L", "SL"])
    characterise.add_argument("--corner", required=True, choices=["tt", "ss", "ff"])
    characterise.add_argument("--jobs", type=int, default=None)

    play = commands.add_parser("bench", help="signoff command bench, run inside signoff")
    play.add_argument("name", choices=["chain"])
    play.add_argument("--jobs", type=int, default=None)

    write = commands.add_parser("report", help="write the Markdown reports from the last runs")
    write.add_argument("--variant", action="append", required=True, help="FLAVOUR-CORNER, repeatable")
    write.add_argument("--output", default="reports/chain.md")

    arguments = parser.parse_args(argv)
    if arguments.command == "characterise":
        data, _ = flow.characterise(arguments.flavour, arguments.corner, arguments.jobs)
        model = data["model"]
        print(f"{arguments.flavour} {arguments.corner}: r = {model['r']:.4f}, C_L = {model['c_load'] * 1e15:.3f} fF, "
              f"C_L,meas = {model['c_load_measured'] * 1e15:.3f} fF, k_weight = {model['k_weight']:.4f}")
        return 0
    if arguments.command == "bench":
        return bench.chain_bench(arguments.jobs)
    return report.write(arguments.variant, arguments.output)


if __name__ == "__main__":
    sys.exit(main())
