import re
import sys
from pathlib import Path

PARAMETERS = ("selft", "dtemp")


class ThermalError(ValueError):
    pass


def schematic_parameters(text, device="npn13g2"):
    """selft and dtemp that every device instance of the schematic carries, which must agree."""
    found = set()
    for line in text.splitlines():
        words = line.split("$", 1)[0].split()
        if len(words) < 2 or not words[0].lower().startswith("x"):
            continue
        if device not in (word.lower() for word in words[1:]):
            continue
        values = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if any(name not in values for name in PARAMETERS):
            raise ThermalError(f"{words[0]} gives no {' or '.join(PARAMETERS)}")
        found.add(tuple(values[name] for name in PARAMETERS))
    if len(found) != 1:
        raise ThermalError(f"{len(found)} sets of {', '.join(PARAMETERS)} among the {device} "
                           "instances, one is needed")
    return dict(zip(PARAMETERS, found.pop()))


def restore(text, parameters, device="npn13g2"):
    """The extracted netlist with the schematic's thermal parameters on every device line."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower().startswith("x") and device in map(str.lower, words):
            if any(re.match(rf"{name}=", word.lower()) for word in words for name in parameters):
                raise ThermalError(f"{words[0]} already gives a thermal parameter")
            line += "".join(f" {name}={value}" for name, value in parameters.items())
            count += 1
        lines.append(line)
    if count == 0:
        raise ThermalError(f"no {device} in the extracted netlist")
    return "\n".join(lines) + "\n"


def main(schematic, extracted, output):
    parameters = schematic_parameters(Path(schematic).read_text())
    Path(output).write_text(restore(Path(extracted).read_text(), parameters))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:4])
    except (ThermalError, OSError, TypeError) as error:
        print(f"thermal parameters failed: {error}", file=sys.stderr)
        sys.exit(1)
