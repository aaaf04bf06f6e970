#!/usr/bin/env python3
# High-C extraction of a cell that signoff has extracted

import argparse
import os
import pathlib
import re
import subprocess
import sys


def read_capacitors(path, prefix):
    """(net, net, farads) for every capacitor line whose name starts with prefix."""
    result = []
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "": 1.0}
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].startswith(prefix):
            continue
        match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", fields[3])
        if match:
            result.append((fields[1], fields[2], float(match.group(1)) * scale[match.group(2)]))
    return result


def main():
    parser = argparse.ArgumentParser(description="Rewrite a signoff extraction with Magic's high-C wiring")
    parser.add_argument("cell")
    parser.add_argument("--signoff", default="build/signoff/dco_extract",
                        help="the --out folder of signoff extract")
    parser.add_argument("--style", default="ngspice(hrhc)")
    args = parser.parse_args()

    work = pathlib.Path(args.signoff) / "cells" / args.cell
    nominal_netlist = pathlib.Path("build/extracted") / f"{args.cell}.spice"
    out = pathlib.Path("build/extracted") / f"{args.cell}_high_c.spice"
    run = pathlib.Path("build/extract_high_c") / args.cell
    run.mkdir(parents=True, exist_ok=True)

    # Rerun signoff's own Magic script in another extraction style
    print(f"extract_high_c: {args.cell} in {args.style}")
    script = (work / "extract.tcl").read_text()
    script = script.replace("extract do local", f"extract style {args.style}\nextract do local", 1)
    (run / "extract.tcl").write_text(script)
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(run / "extract.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, "extract.tcl"],
                       cwd=run, stdout=log, stderr=subprocess.STDOUT, check=True)
    if "SCRIPT FINISHED" not in (run / "extract.log").read_text():
        sys.exit(f"extract_high_c: Magic failed, see {run / 'extract.log'}")

    # Name Magic's nets as signoff did, first from values that occur once, then twins by a known end
    magic_nominal = read_capacitors(work / "flat.spice", "C")
    magic_high = {frozenset((a, b)): value for a, b, value in read_capacitors(run / "flat.spice", "C")}
    named = []
    for a, b, value in read_capacitors(nominal_netlist, "Cw"):
        matches = [pair[:2] for pair in magic_nominal if abs(pair[2] - value) <= 1e-6 * value]
        named.append((a, b, matches))
    candidates = {}
    for a, b, matches in named:
        if len(matches) == 1:
            for magic in matches[0]:
                candidates[magic] = candidates.get(magic, {a, b}) & {a, b}
    names = {magic: next(iter(options)) for magic, options in candidates.items() if len(options) == 1}
    changed = True
    while changed:
        changed = False
        reverse = {name: magic for magic, name in names.items()}
        for a, b, matches in named:
            for known, other in ((a, b), (b, a)):
                if known not in reverse or other in reverse:
                    continue
                ends = [pair[1] if pair[0] == reverse[known] else pair[0]
                        for pair in matches if reverse[known] in pair]
                ends = [end for end in ends if end not in names]
                if len(ends) == 1:
                    names[ends[0]] = other
                    reverse[other] = ends[0]
                    changed = True

    # Replace every wiring capacitor's value
    lines = []
    missing = 0
    reverse = {name: magic for magic, name in names.items()}
    for line in nominal_netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cw"):
            key = frozenset((reverse.get(fields[1]), reverse.get(fields[2])))
            if key in magic_high:
                fields[3] = f"{magic_high[key]:.6g}"
            else:
                missing += 1
            line = " ".join(fields)
        lines.append(line)
    if missing:
        sys.exit(f"extract_high_c: {missing} capacitors could not be named")
    out.write_text("\n".join(lines) + "\n")
    print(f"extract_high_c: wrote {out}")


if __name__ == "__main__":
    main()
