#!/usr/bin/env python3
"""Merge parallel MOS fingers of a Magic extraction"""

import argparse
import re
import sys
from collections import OrderedDict

MOS_MODEL = re.compile(r"^sky130_fd_pr__(special_)?[np]fet_")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
JUNCTION = ("ad", "pd", "as", "ps")
SIZE = ("w", "l")


class ParseError(Exception):
    pass


def number(text, line_number, line):
    if not NUMBER.match(text):
        raise ParseError(f"line {line_number}: '{text}' is not a number: {line}")
    return float(text)


def fmt(value):
    return format(value, ".9g")


def logical_lines(text):
    pending = None
    for index, raw in enumerate(text.splitlines(), start=1):
        line = raw.rstrip()
        if line.startswith("+"):
            if pending is None:
                raise ParseError(f"line {index}: continuation with nothing to continue: {raw}")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (index, line)
    if pending is not None:
        yield pending


def split_instance(line, line_number):
    tokens = line.split()
    positional = []
    params = OrderedDict()
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value or "=" in value:
                raise ParseError(f"line {line_number}: malformed parameter '{token}': {line}")
            params[key.lower()] = value
        elif params:
            raise ParseError(f"line {line_number}: '{token}' after the parameters: {line}")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise ParseError(f"line {line_number}: an instance needs a name, nets and a model: {line}")
    return positional[0], positional[1:-1], positional[-1], params


def check_two_terminal(line, line_number):
    tokens = line.split()
    if len(tokens) < 4:
        raise ParseError(f"line {line_number}: a two-terminal element needs two nets and a value: {line}")
    value = tokens[3]
    if "=" in value or not re.match(r"^[-+]?(\d|\.\d)", value):
        raise ParseError(f"line {line_number}: bad value '{value}': {line}")


def merge(text):
    out = []
    groups = OrderedDict()
    for line_number, line in logical_lines(text):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        head = stripped[0].lower()
        if head == ".":
            directive = stripped.split()[0].lower()
            if directive not in (".subckt", ".ends", ".end"):
                raise ParseError(f"line {line_number}: unexpected directive: {line}")
            out.append(line)
            continue
        if head in ("c", "r"):
            check_two_terminal(stripped, line_number)
            out.append(line)
            continue
        if head != "x":
            raise ParseError(f"line {line_number}: unknown element: {line}")

        name, nets, model, params = split_instance(stripped, line_number)
        if not MOS_MODEL.match(model):
            out.append(line)
            continue
        if len(nets) != 4:
            raise ParseError(f"line {line_number}: a MOS needs four nets, found {len(nets)}: {line}")
        for key in SIZE:
            if key not in params:
                raise ParseError(f"line {line_number}: MOS without {key}: {line}")

        # Key on model, ordered nets, size and any other parameter, so
        # swapped drain and source stay apart with their own ad and as.
        sizes = tuple(fmt(number(params[key], line_number, line)) for key in SIZE)
        others = tuple(sorted((key, value) for key, value in params.items()
                              if key not in JUNCTION + SIZE + ("m", "mult")))
        key = (model, tuple(nets), sizes, others)
        count = number(params.get("m", "1"), line_number, line)
        if count != int(count) or count < 1:
            raise ParseError(f"line {line_number}: m must be a positive whole number: {line}")
        junction = {k: number(params.get(k, "0"), line_number, line) * count for k in JUNCTION}

        if key not in groups:
            groups[key] = {"name": name, "nets": nets, "model": model, "params": params,
                           "count": 0, "fingers": 0, "junction": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += int(count)
        group["fingers"] += 1
        for k in JUNCTION:
            group["junction"][k] += junction[k]

    # Write one instance per group with m copies of the mean finger.
    # Junction area and perimeter enter the model linearly, so the mean
    # keeps their sum. mult scales the kit's mismatch term only, and
    # ngspice ignores it as a multiplier, so m carries the copies.
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        count = group["count"]
        params = OrderedDict()
        for k in JUNCTION:
            params[k] = fmt(group["junction"][k] / count)
        for k, v in group["params"].items():
            if k not in JUNCTION + ("m", "mult"):
                params[k] = v
        params["mult"] = str(count)
        params["m"] = str(count)
        text_params = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {text_params}")

    # Note the merge under the title line
    note = "* parallel MOS fingers merged into m copies"
    lines.insert(1 if lines and lines[0].startswith("*") else 0, note)

    summary = OrderedDict()
    for group in groups.values():
        fingers, instances = summary.get(group["model"], (0, 0))
        summary[group["model"]] = (fingers + group["fingers"], instances + 1)
    return "\n".join(lines) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel MOS fingers of a flat Magic extraction.")
    parser.add_argument("source", help="Magic's flat netlist")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)

    with open(args.source) as handle:
        text = handle.read()
    try:
        merged, summary = merge(text)
    except ParseError as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    if not summary:
        print(f"merge_fingers: {args.source}: no MOS device found", file=sys.stderr)
        return 1

    # Report counts per model
    for model, (fingers, instances) in summary.items():
        noun = "instance" if instances == 1 else "instances"
        print(f"merge_fingers: {model}: {fingers} devices into {instances} {noun}")
    with open(args.target, "w") as handle:
        handle.write(merged)
    print(f"merge_fingers: wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
