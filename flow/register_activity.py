#!/usr/bin/env python3
# Register activity from the locked run's VCD
import re
import sys

# Match the flattened netlist's flops to the RTL's register bits
# Synthesis names each flop after its register bit (filter.fine_therm[8]$_DFF_NN0_), while the
# VCD nests that bit in scope filter. read_vcd finds ports and pins only, so the bits below
# the top are written out here as set_power_activity commands on the flops' Q pins.


def read_flops(netlist):
    flops = {}
    pattern = re.compile(r"^\s*sky130_fd_sc_hd__(?:df|edf)\w+\s+\\(\S+?)\$_\w+\s*\(")
    with open(netlist) as source:
        for line in source:
            match = pattern.match(line)
            if match:
                name = line.split()[1][1:]
                flops.setdefault(match.group(1), []).append(name)
    return flops


def read_vcd(path, scope):
    top = scope.split("/")
    scopes, wanted = [], {}
    with open(path) as source:
        for line in source:
            words = line.split()
            if not words:
                continue
            if words[0] == "$scope":
                scopes.append(words[2])
            elif words[0] == "$upscope":
                scopes.pop()
            elif words[0] == "$var" and len(scopes) >= len(top) and scopes[: len(top)] == top:
                width = int(words[2])
                name = ".".join(scopes[len(top):] + [words[4]])
                low = 0
                if width > 1:
                    low = min(int(bound) for bound in re.findall(r"\d+", words[5]))
                wanted.setdefault(words[3], []).append((name, width, low))
            elif words[0] == "$enddefinitions":
                break
        else:
            sys.exit(f"register_activity.py: {path} has no $enddefinitions")

        values, toggles, high, changed = {}, {}, {}, {}
        now = first = None
        for line in source:
            line = line.strip()
            if not line:
                continue
            if line[0] == "#":
                now = int(line[1:])
                first = now if first is None else first
                continue
            if line[0] in "bB":
                bits, code = line[1:].split()
            elif line[0] in "01xzXZ":
                bits, code = line[0], line[1:]
            else:
                continue
            if code not in wanted:
                continue
            width = wanted[code][0][1]
            bits = bits.lower().replace("x", "0").replace("z", "0").rjust(width, "0")
            level = [bit == "1" for bit in reversed(bits)]
            if code in values:
                for index, (old, new) in enumerate(zip(values[code], level)):
                    if old != new:
                        toggles[code][index] += 1
                    if old:
                        high[code][index] += now - changed[code]
            else:
                toggles[code] = [0] * width
                high[code] = [0] * width
            values[code] = level
            changed[code] = now
    if now is None or now <= first:
        sys.exit(f"register_activity.py: {path} spans no time")
    for code, level in values.items():
        for index, bit in enumerate(level):
            if bit:
                high[code][index] += now - changed[code]
    return wanted, toggles, high, now - first


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: register_activity.py NETLIST VCD SCOPE OUT.tcl")
    netlist, vcd, scope, out = sys.argv[1:]
    flops = read_flops(netlist)
    wanted, toggles, high, span = read_vcd(vcd, scope)
    seconds = span * 1e-12
    ref_period = 20e-9
    if not re.search(r"\$timescale\s+1ps", open(vcd).read(400)):
        sys.exit(f"register_activity.py: {vcd} is not in picoseconds")

    # Write one command per flop, in transitions per REF cycle and duty
    annotated = set()
    with open(out, "w") as tcl:
        for code, names in wanted.items():
            if code not in toggles:
                continue
            for name, width, low in names:
                for index in range(width):
                    bit = f"{name}[{low + index}]" if width > 1 else name
                    for flop in flops.get(bit, []):
                        if flop in annotated:
                            continue
                        pin = flop.replace("[", "\\[").replace("]", "\\]") + "/Q"
                        activity = toggles[code][index] * ref_period / seconds
                        duty = high[code][index] / span
                        tcl.write(f"set_power_activity -pins [get_pins {{{pin}}}] -clock ref_clk "
                                  f"-activity {activity:.6g} -duty {duty:.4f}\n")
                        annotated.add(flop)
    total = sum(len(names) for names in flops.values())
    print(f"register_activity.py: {len(annotated)} of {total} named flops annotated over "
          f"{seconds * 1e6:.2f} us", file=sys.stderr)
    if not annotated:
        sys.exit("register_activity.py: no flop of the netlist matched the VCD")


main()
