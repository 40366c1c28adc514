import sys
from pathlib import Path

NODES = [f"ph_{side}{stage}" for side in "pn" for stage in range(4)]
GROUND = "vss"


class WiringError(ValueError):
    pass


def node_wiring(text, nodes, ground=GROUND):
    """Extracted wiring capacitance of each node in fF, as (to ground, to other nets).

    Only the capacitors of the extraction count (lines starting with C); device capacitances stay
    in the devices' models. A capacitor between two listed nodes counts on both.
    """
    wiring = {node: [0.0, 0.0] for node in nodes}
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) < 4:
            raise WiringError(f"capacitor line without two nets and a value: {line!r}")
        try:
            farads = float(words[3])
        except ValueError as error:
            raise WiringError(f"capacitor value not a number: {line!r}") from error
        found = True
        ends = [words[1].lower(), words[2].lower()]
        for here, there in (ends, ends[::-1]):
            if here in wiring:
                wiring[here][0 if there == ground else 1] += farads * 1e15
    if not found:
        raise WiringError("no wiring capacitors in the netlist")
    return {node: tuple(values) for node, values in wiring.items()}


def main(path):
    wiring = node_wiring(Path(path).read_text(), NODES)
    print("node     to vss  to nets   total  (fF)")
    for node, (ground, other) in wiring.items():
        print(f"{node:7s} {ground:7.2f} {other:8.2f} {ground + other:7.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (WiringError, OSError, IndexError) as error:
        print(f"wiring failed: {error}", file=sys.stderr)
        sys.exit(1)
