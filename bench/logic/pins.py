"""The macro pins that the band search drives, looked up in a netlist of gotailless_vco."""
import os
import re
import sys

MACRO = "gotailless_vco"
# band[2:0] and bias[2:0] go bit by bit to the macro, and hold sets vtune
DRIVEN = ("band0", "band1", "band2", "bias0", "bias1", "bias2", "vtune")


def macro_ports(text):
    """Ports of the macro's subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{MACRO}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if match is None:
        return None
    return [word for word in match.group(1).split() if "=" not in word]


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        print(f"pins: no netlist ({path or 'SIGNOFF_NETLIST not set'})", file=sys.stderr)
        return 1
    with open(path, errors="replace") as handle:
        ports = macro_ports(handle.read())
    if ports is None:
        print(f"pins: {path} has no {MACRO} subcircuit", file=sys.stderr)
        return 1
    missing = [pin for pin in DRIVEN if pin not in ports]
    if missing:
        print(f"pins: {MACRO} lacks {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"{MACRO} pins driven by the band search: {' '.join(DRIVEN)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
