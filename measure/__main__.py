import argparse
import math
import os
import re
import sys

from measure.errors import MeasureError
from measure.rawfile import read
from measure.spectrum import burst, thd, tone

KINDS = {
    "tone": ("gain_db", "phase_err_deg", "phase_err_signed_deg", "imb_db"),
    "imbalance": ("imb_db", "imb_signed_db", "phase_err_deg"),
    "thd": ("thd_dbc", "fund_vpp"),
    "burst": ("gain_db", "on_bits"),
}
NODES = ("time", "v(in)", "v(outp)", "v(outn)")
TAG = re.compile(r"[a-z0-9]+")


class UsageError(MeasureError):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def parser():
    result = Parser(
        prog="python3 -m measure",
        description="figures of a speedbalun bench from its ngspice raw file",
        epilog="burst bits start at time zero and the pattern repeats to the end of the run",
    )
    result.add_argument("kind", choices=KINDS)
    result.add_argument("--raw", help="raw file (default $SIGNOFF_DIR/<kind>.raw)")
    result.add_argument("--f0", type=float, default=20e6, help="tone frequency in Hz")
    result.add_argument("--start", type=float, help="window start in s (default run start)")
    result.add_argument("--stop", type=float, help="window stop in s (default run end)")
    result.add_argument("--bits", help="on-off pattern for burst, such as 1011")
    result.add_argument("--bit", type=float, help="bit length in s for burst")
    result.add_argument(
        "--sweep",
        help="tags with commas between them, such as 25mv,50mv: one raw file a tag, named by "
        "{tag} in --raw (default $SIGNOFF_DIR/<kind>_{tag}.raw), and each figure's name ends in _TAG",
    )
    return result


def raw_path(options):
    if options.raw:
        return options.raw
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError("no --raw given and SIGNOFF_DIR is not set")
    if options.sweep is not None:
        return os.path.join(folder, f"{options.kind}_{{tag}}.raw")
    return os.path.join(folder, f"{options.kind}.raw")


def sweep_tags(options):
    tags = options.sweep.split(",")
    for tag in tags:
        if not TAG.fullmatch(tag):
            raise UsageError(f"sweep tag {tag!r} is not lower-case letters and digits")
    if len(set(tags)) != len(tags):
        raise UsageError(f"sweep {options.sweep!r} repeats a tag")
    return tags


def figures(options):
    path = raw_path(options)
    if options.sweep is None:
        if "{tag}" in path:
            raise UsageError("--raw holds {tag} but no --sweep is given")
        return measured(options, path)
    if "{tag}" not in path:
        raise UsageError("--sweep needs {tag} in --raw")
    chosen = {}
    for tag in sweep_tags(options):
        for name, value in measured(options, path.replace("{tag}", tag)).items():
            chosen[f"{name}_{tag}"] = value
    return chosen


def measured(options, path):
    if options.kind == "burst" and (options.bits is None or options.bit is None):
        raise UsageError("burst needs --bits and --bit")
    if options.kind != "burst" and (options.bits is not None or options.bit is not None):
        raise UsageError("--bits and --bit belong to burst only")
    vectors = read(path, NODES)
    time, vin, voutp, voutn = (vectors[name] for name in NODES)
    window = {"start": options.start, "stop": options.stop}
    if options.kind in ("tone", "imbalance"):
        result = tone(time, vin, voutp, voutn, options.f0, **window)
    elif options.kind == "thd":
        result = thd(time, voutp, voutn, options.f0, **window)
    else:
        result = burst(time, vin, voutp, voutn, options.f0, options.bits, options.bit, **window)
    chosen = {name: result[name] for name in KINDS[options.kind]}
    for name, value in chosen.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
    return chosen


def main(arguments=None):
    try:
        chosen = figures(parser().parse_args(arguments))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in chosen.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
