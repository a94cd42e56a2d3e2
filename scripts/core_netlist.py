"""Drawn core's merged extraction, with the schematic's ports"""

import argparse
import re
import sys

AREAS = ("ad", "as", "pd", "ps")


def as_fingers(line):
    """One MOS line with M=N parallel copies as one device of N fingers.

    The kit draws one mismatch sample for all M copies, sized by one copy's
    area, which overstates the offset of a merged pair by the root of N. As
    fingers of one device, the sample is sized by the whole area, as in the
    schematic.
    """
    words = line.split()
    if not words or not words[0].upper().startswith("X") or "fet_" not in line:
        return line
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    copies = int(params.pop("m", "1"))
    if copies == 1:
        return line
    if "nf" in params:
        raise SystemExit(f"core_netlist: fingers and copies together: {line.strip()}")
    params["w"] = f"{float(params['w']) * copies:g}"
    params["nf"] = str(copies)
    for key in AREAS:
        if key in params:
            params[key] = f"{float(params[key]) * copies:g}"
    head = [word for word in words if "=" not in word]
    return " ".join(head + [f"{key}={value}" for key, value in params.items()]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="Magic's flat netlist of ldo_core_flat")
    parser.add_argument("schematic", help="the core's schematic, for its port order")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    # take the port order from the schematic's ldo_core subcircuit
    ports = None
    for line in open(args.schematic):
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "ldo_core":
            ports = words[2:]
    if not ports:
        raise SystemExit(f"core_netlist: no .subckt ldo_core in {args.schematic}")

    # rewrite the one subcircuit header, keep every element
    body, header = [], None
    for line in open(args.extracted):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if header is not None:
                raise SystemExit(f"core_netlist: more than one subcircuit in {args.extracted}")
            header = words
            continue
        body.append(as_fingers(line))
    if header is None:
        raise SystemExit(f"core_netlist: no subcircuit in {args.extracted}")
    text = "".join(body)
    missing = [port for port in ports if f" {port} " not in text and f" {port}\n" not in text]
    if missing:
        raise SystemExit(f"core_netlist: ports not in the extraction: {', '.join(missing)}")
    with open(args.output, "w") as handle:
        handle.write("* ldo_core extracted by layout/extract.tcl, ports by scripts/core_netlist.py\n")
        handle.write(".subckt ldo_core " + " ".join(ports) + "\n")
        handle.write(text)
    print(f"core_netlist: wrote {args.output} with {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
