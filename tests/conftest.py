import dataclasses

from obringdelay import context


def kit_context(folder, flavour="R", corner="tt", jobs=None):
    """a context whose netlist and runs sit in a test folder, with no cache"""
    import os

    previous = os.environ.get("OBRINGDELAY_BUILD")
    os.environ["OBRINGDELAY_BUILD"] = str(folder)
    try:
        found = context.for_characterise(flavour, corner, jobs)
    finally:
        if previous is None:
            del os.environ["OBRINGDELAY_BUILD"]
        else:
            os.environ["OBRINGDELAY_BUILD"] = previous
    return dataclasses.replace(found, run_root=str(folder / "runs"), cache_folder=None)


class Thresholds:
    path = "header.lib"
    supply = 0.7
    input_threshold_rise = input_threshold_fall = output_threshold_rise = output_threshold_fall = 0.5


def fake_context():
    """a context for testbench logic with ngspice stood in for"""
    return context.Context("R", "tt", Thresholds(), "* header", "cell.sp", (), "INVx2_ASAP7_75t_R", "runs", None, 1)
