"""Copy an extracted netlist for simulation, leaving out the shorted dummy transistors."""
import argparse
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def shorted(fields):
    """A transistor whose drain, gate, source and body are one net."""
    return len(fields) >= 6 and "fet" in fields[5] and len(set(fields[1:5])) == 1


def without_dummies(text):
    """The netlist text without its shorted transistors, and how many were left out."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("the netlist has no .ends")
    kept, dropped = [], 0
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "Xx" and shorted(fields):
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("simulated")
    arguments = parser.parse_args()
    source = Path(arguments.extracted)
    if not source.exists():
        raise NetlistError(f"{source} is missing")
    text, dropped = without_dummies(source.read_text())
    target = Path(arguments.simulated)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"{target}: {dropped} shorted dummies left out of {source}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        print(f"simulated netlist failed: {error}", file=sys.stderr)
        sys.exit(1)
