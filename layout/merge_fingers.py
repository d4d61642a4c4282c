"""Merge the parallel fingers of Magic's flat extraction into one device each, keeping every wiring capacitor."""

import argparse
import pathlib
import sys

MOS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
}
SIZES = ("w", "l", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    pass


def parameters(tokens, line):
    values = {}
    for token in tokens:
        name, equals, value = token.partition("=")
        if not equals:
            raise MergeError(f"a parameter without a value in: {line}")
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise MergeError(f"a parameter that is not a number in: {line}") from None
    missing = [name for name in SIZES if name not in values]
    if missing:
        raise MergeError(f"{', '.join(missing)} missing in: {line}")
    return values


def merge(text):
    """The netlist with each group of fingers that share model, nets, length and finger width as one device."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise MergeError("the netlist must hold exactly one subcircuit")

    groups = {}
    order = []
    kept = []
    for line in lines[starts[0] + 1:ends[0]]:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0][0] in "xX" and len(tokens) > 5 and tokens[5] in MOS:
            drain, gate, source, body, model = tokens[1:6]
            values = parameters(tokens[6:], line)
            fingers = values.get("nf", 1.0)

            # drain and source in one order, so that a finger drawn the other way round joins its group
            if drain > source:
                drain, source = source, drain
                values["ad"], values["as"] = values["as"], values["ad"]
                values["pd"], values["ps"] = values["ps"], values["pd"]
            key = (model, drain, gate, source, body, round(values["l"], 4), round(values["w"] / fingers, 4))
            if key not in groups:
                groups[key] = {"w": 0.0, "nf": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                order.append(key)
            group = groups[key]
            for name in ("w", "ad", "as", "pd", "ps"):
                group[name] += values[name]
            group["nf"] += fingers
        else:
            kept.append(line)

    if not order:
        raise MergeError("the subcircuit holds no transistor")
    devices = []
    for index, key in enumerate(order):
        model, drain, gate, source, body, length, _ = key
        group = groups[key]
        devices.append(f"X{index} {drain} {gate} {source} {body} {model} w={group['w']:.6g} l={length:.6g} "
                       f"nf={group['nf']:.0f} ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} "
                       f"ps={group['ps']:.6g}")
    header = ["* merged from Magic's extraction by layout/merge_fingers.py", lines[starts[0]]]
    return "\n".join(header + devices + kept + [lines[ends[0]]]) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of extracted cells")
    parser.add_argument("--out", required=True)
    parser.add_argument("netlists", nargs="+")
    options = parser.parse_args(arguments)
    folder = pathlib.Path(options.out)
    folder.mkdir(parents=True, exist_ok=True)
    for path in map(pathlib.Path, options.netlists):
        try:
            text = merge(path.read_text())
        except (OSError, MergeError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 1
        (folder / path.name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
